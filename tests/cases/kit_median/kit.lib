/* a hand-made kit cell with enable and disable groups, disable delays below and above 40 ps */
library ("hand_kit") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("hand_einv") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
            three_state : "(TE_B)";
            timing () {
                cell_fall ("del_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.0025, 0.01");
                    values("0.061, 0.082", \
                        "0.094, 0.12");
                }
                cell_rise ("del_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.0025, 0.01");
                    values("0.071, 0.098", \
                        "0.13, 0.16");
                }
                fall_transition ("del_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.0025, 0.01");
                    values("0.031, 0.066", \
                        "0.052, 0.081");
                }
                rise_transition ("del_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.0025, 0.01");
                    values("0.049, 0.12", \
                        "0.071, 0.14");
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.0025, 0.01");
                    values("0.024, 0.0245", \
                        "-0.02, -0.0195");
                }
                cell_rise ("del_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.0025, 0.01");
                    values("0.036, 0.0361", \
                        "0.11, 0.112");
                }
                fall_transition ("scalar") {
                    values("0.000000000");
                }
                rise_transition ("scalar") {
                    values("0.000000000");
                }
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}
