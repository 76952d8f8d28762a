/* scaledlib_hd__tt_025C_1v80: a small library for the report check's tests, written by hand; one
   three-state cell and one plain gate, with no timing. */
library ("scaledlib_hd__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.8;
    nom_temperature : 25;
    cell ("sky130_fd_sc_hd__einvn_1") {
        area : 8.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("TE_B") {
            direction : input;
            capacitance : 0.0032;
        }
        pin ("Z") {
            direction : output;
            function : "(!A)";
            three_state : "(TE_B)";
        }
    }
    cell ("sky130_fd_sc_hd__nor3_1") {
        area : 6.25;
        pin ("A") {
            direction : input;
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
        }
    }
}
