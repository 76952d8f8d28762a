library ("garbled") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1, 1.0");
        index_2("0.001, 0.01");
    }
    cell ("inv") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A);
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_3_2") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01");
                    values("0.021, 0.045", \
                        "0.034, 0.058", \
                        "0.120, 0.151");
                }
            }
        }
    }
    cell ("buf") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("X") {
            direction : "output";
            function : "A";
        }
    }
}
