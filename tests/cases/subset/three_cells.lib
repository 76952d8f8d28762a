/* a library of three cells, for the subset and its tree comparison */
library ("three_cells") {
    define (drive_class, cell, string);
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("del_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }
    cell ("alpha") {
        area : 1.25;
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
    }
    cell ("beta") {
        area : 2.5;
        drive_class : "x2";
        pin ("Y") {
            direction : output;
            function : "(!A & !B)";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.021, 0.043", \
                        "0.031, 0.062");
                }
            }
        }
    }
    cell ("gamma") {
        area : 3.75;
    }
    default_max_transition : 1.5;
}
