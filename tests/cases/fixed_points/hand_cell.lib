/* hand-made tables for the fixed-point check */
library ("hand_lib") {
    technology(cmos);
    delay_model : "table_lookup";
    time_unit : "1ns";
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    capacitive_load_unit(1.0000000000, "pf");
    cell ("hand_cell") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&(B|C)))";
            timing () {
                cell_fall ("delay_template_3x3") {
                    index_1("0.1, 0.4, 1.0");
                    index_2("0.01, 0.04, 0.1");
                    values("0.015, 0.04, 0.09", \
                        "0.035, 0.065, 0.12", \
                        "0.06, 0.1, 0.18");
                }
                cell_rise ("delay_template_3x3") {
                    index_1("0.1, 0.4, 1.0");
                    index_2("0.01, 0.04, 0.1");
                    values("0.02, 0.05, 0.11", \
                        "0.04, 0.08, 0.15", \
                        "0.07, 0.13, 0.23");
                }
                fall_transition ("delay_template_3x3") {
                    index_1("0.1, 0.4, 1.0");
                    index_2("0.01, 0.04, 0.1");
                    values("0.025, 0.06, 0.13", \
                        "0.045, 0.08, 0.15", \
                        "0.08, 0.12, 0.21");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.1, 0.4, 1.0");
                    index_2("0.01, 0.04, 0.1");
                    values("0.03, 0.07, 0.16", \
                        "0.05, 0.09, 0.18", \
                        "0.09, 0.14, 0.25");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_template_3x3") {
                    index_1("0.1, 0.4, 1.0");
                    index_2("0.01, 0.04, 0.1");
                    values("0.000183, 0.04, 0.09299", \
                        "0.035, 0.065, 0.12", \
                        "0.058765, 0.1, 0.02576");
                }
                cell_rise ("delay_template_3x3") {
                    index_1("0.1, 0.4, 1.0");
                    index_2("0.01, 0.04, 0.1");
                    values("0.00232, 0.05, 0.117465", \
                        "0.04, 0.08, 0.15", \
                        "0.06282, 0.13, 0.02");
                }
                fall_transition ("delay_template_3x3") {
                    index_1("0.1, 0.4, 1.0");
                    index_2("0.01, 0.04, 0.1");
                    values("0.052375, 0.06, 0.13909", \
                        "0.045, 0.08, 0.15", \
                        "0.07753, 0.12, 0.53662");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.1, 0.4, 1.0");
                    index_2("0.01, 0.04, 0.1");
                    values("0.065235, 0.07, 0.15061", \
                        "0.05, 0.09, 0.18", \
                        "0.098965, 0.14, 0.60569");
                }
                related_pin : "A";
                sdf_cond : "B == 1'b1 && C == 1'b0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B&!C";
            }
            timing () {
                cell_fall ("delay_template_3x3") {
                    index_1("0.1, 0.4, 1.0");
                    index_2("0.01, 0.04, 0.1");
                    values("0.01366, 0.04, 0.03341", \
                        "0.035, 0.065, 0.12", \
                        "0.01003, 0.1, 0.2072");
                }
                cell_rise ("delay_template_3x3") {
                    index_1("0.1, 0.4, 1.0");
                    index_2("0.01, 0.04, 0.1");
                    values("0.01915, 0.05, 0.04299", \
                        "0.04, 0.08, 0.15", \
                        "0.005265, 0.13, 0.245");
                }
                fall_transition ("delay_template_3x3") {
                    index_1("0.1, 0.4, 1.0");
                    index_2("0.01, 0.04, 0.1");
                    values("0.023553, 0.06, 0.263335", \
                        "0.045, 0.08, 0.15", \
                        "0.16978, 0.12, 0.21433");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.1, 0.4, 1.0");
                    index_2("0.01, 0.04, 0.1");
                    values("0.031147, 0.07, 0.291775", \
                        "0.05, 0.09, 0.18", \
                        "0.20665, 0.14, 0.23516");
                }
                related_pin : "A";
                sdf_cond : "B == 1'b0 && C == 1'b1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!B&C";
            }
        }
    }
}
