/* hand-made tables of a three-state cell for the fixed-point check */
library ("hand_lib") {
    technology(cmos);
    delay_model : "table_lookup";
    time_unit : "1ns";
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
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
                cell_rise ("delay_template_2x2") {
                    index_1("0.1, 1.0");
                    index_2("0.005, 0.05");
                    values("0.05, 0.12", \
                        "0.09, 0.17");
                }
                rise_transition ("delay_template_2x2") {
                    index_1("0.1, 1.0");
                    index_2("0.005, 0.05");
                    values("0.04, 0.2", \
                        "0.1, 0.26");
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("delay_template_3x3") {
                    index_1("0.01, 0.03, 0.05");
                    index_2("0.0021, 0.0046, 0.0096");
                    values("0.025, 0.025, 0.025", \
                        "0.021, 0.021, 0.021", \
                        "-0.011, -0.011, -0.011");
                }
                cell_rise ("delay_template_3x3") {
                    index_1("0.01, 0.03, 0.05");
                    index_2("0.002, 0.0045, 0.0095");
                    values("0.03, 0.03, 0.03", \
                        "0.04, 0.04, 0.04", \
                        "0.08, 0.08, 0.08");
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
