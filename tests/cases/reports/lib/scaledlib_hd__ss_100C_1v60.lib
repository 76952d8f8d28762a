/* scaledlib_hd__ss_100C_1v60: a small library for the report check's tests, written by hand; one
   plain gate and no three-state cell. */
library ("scaledlib_hd__ss_100C_1v60") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.6;
    nom_temperature : 100;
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
