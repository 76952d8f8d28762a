library ("unterminated_string") {
    cell ("first") {
        pin ("Z") {
            direction : "output";
            function : "(!A);
            capacitance : 0.002;
        }
    }
}
