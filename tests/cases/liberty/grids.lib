library ("grids") {
    cell ("shared") {
        area : 3.5;
        pin ("Z") {
            direction : "output";
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("t") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01");
                    values("1, 2", "3, 4", "5, 6");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                cell_rise ("t") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01");
                    values("1, 2", "3, 4", "5, 6");
                }
            }
            timing () {
                related_pin : "A TE";
                timing_type : "three_state_enable";
                cell_rise ("t") {
                    index_1("0.02, 0.2");
                    index_2("0.002, 0.02");
                    values("1, 2", "3, 4");
                }
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
            }
        }
    }
    cell ("load_axis_differs") {
        area : 1.0;
        pin ("Z") {
            timing () {
                related_pin : "S";
                when : "A";
                cell_rise ("t") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01");
                }
            }
            timing () {
                related_pin : "S";
                when : "!A";
                cell_rise ("t") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.02");
                }
            }
        }
    }
    cell ("load_axis_differs_swapped") {
        area : 1.0;
        pin ("Z") {
            timing () {
                related_pin : "S";
                when : "!A";
                cell_rise ("t") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.02");
                }
            }
            timing () {
                related_pin : "S";
                when : "A";
                cell_rise ("t") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01");
                }
            }
        }
    }
    cell ("slew_axis_differs") {
        area : 1.0;
        pin ("Z") {
            timing () {
                related_pin : "S";
                cell_rise ("t") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01");
                }
            }
            timing () {
                related_pin : "S";
                cell_rise ("t") {
                    index_1("0.01, 0.1, 1.5");
                    index_2("0.001, 0.01");
                }
            }
        }
    }
    cell ("no_area") {
        pin ("Z") {
            direction : "output";
        }
    }
    cell ("garbled_area") {
        area : 1.2.3;
    }
}
