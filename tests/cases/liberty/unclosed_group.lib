library ("unclosed_group") {
    time_unit : "1ns";
    cell ("first") {
        area : 1.0;
    }
    cell ("second") {
        area : 2.0;
        pin ("A") {
            direction : "input";
        }
