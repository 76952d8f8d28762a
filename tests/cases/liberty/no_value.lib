library ("no_value") {
    cell ("first") {
        pin ("A") {
            direction : ;
            capacitance : 0.002;
        }
    }
}
