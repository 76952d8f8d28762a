/* the base header cut short: a group that is never closed */
library ("garbled") {
    time_unit : "1ns";
    cell ("inv_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
}
