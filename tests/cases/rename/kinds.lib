/* one cell for each kind of reference that a pin rename rewrites */
library ("rename_kinds") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    type ("bus2") {
        base_type : array;
        data_type : bit;
        bit_width : 2;
        bit_from : 1;
        bit_to : 0;
        downto : true;
    }
    cell ("flop") {
        area : 8.0;
        ff ("IQ", "IQ_N") {
            next_state : "(D&!A_N) | (A&A_N)";
            clocked_on : "CK";
            clocked_on_also : "!CK";
            clear : "!R";
            preset : "!S";
            clear_preset_var1 : "L";
            clear_preset_var2 : "H";
        }
        pin ("CK") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
            timing () {
                related_pin : "CK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("scalar") {
                    values ("0.1");
                }
                fall_constraint ("scalar") {
                    values ("0.1");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001;
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                when : "!A_N";
                sdf_cond : "A_N == 1'b0";
                rise_constraint ("scalar") {
                    values ("0.1");
                }
                fall_constraint ("scalar") {
                    values ("0.1");
                }
            }
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.001;
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                when : "A_N";
                sdf_cond : "A_N == 1'b1";
                rise_constraint ("scalar") {
                    values ("0.1");
                }
                fall_constraint ("scalar") {
                    values ("0.1");
                }
            }
        }
        pin ("A_N") {
            direction : "input";
            capacitance : 0.001;
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                when_start : "D";
                when_end : "A";
                sdf_cond_start : "D == 1'b1";
                sdf_cond_end : "A == 1'b1";
                rise_constraint ("scalar") {
                    values ("0.1");
                }
                fall_constraint ("scalar") {
                    values ("0.1");
                }
            }
        }
        pin ("R") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("scalar") {
                    values ("0.1");
                }
                cell_fall ("scalar") {
                    values ("0.1");
                }
                rise_transition ("scalar") {
                    values ("0.04");
                }
                fall_transition ("scalar") {
                    values ("0.04");
                }
            }
        }
        pin ("QN") {
            direction : "output";
            function : "IQ_N";
            x_function : "!R & !S";
            timing () {
                related_pin : "CK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("scalar") {
                    values ("0.1");
                }
                cell_fall ("scalar") {
                    values ("0.1");
                }
                rise_transition ("scalar") {
                    values ("0.04");
                }
                fall_transition ("scalar") {
                    values ("0.04");
                }
            }
        }
    }
    cell ("latch") {
        area : 6.0;
        latch ("IQ", "IQ_N") {
            data_in : "A";
            enable : "G & !A_N";
            enable_also : "G2";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("A_N") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("G") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
        }
        pin ("G2") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "G";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("scalar") {
                    values ("0.1");
                }
                cell_fall ("scalar") {
                    values ("0.1");
                }
                rise_transition ("scalar") {
                    values ("0.04");
                }
                fall_transition ("scalar") {
                    values ("0.04");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("scalar") {
                    values ("0.1");
                }
                cell_fall ("scalar") {
                    values ("0.1");
                }
                rise_transition ("scalar") {
                    values ("0.04");
                }
                fall_transition ("scalar") {
                    values ("0.04");
                }
            }
        }
    }
    cell ("buffer_3s") {
        area : 4.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("A_N") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "A_N";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("scalar") {
                    values ("0.1");
                }
                cell_fall ("scalar") {
                    values ("0.1");
                }
                rise_transition ("scalar") {
                    values ("0.04");
                }
                fall_transition ("scalar") {
                    values ("0.04");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("scalar") {
                    values ("0.1");
                }
                cell_fall ("scalar") {
                    values ("0.1");
                }
                rise_transition ("scalar") {
                    values ("0.04");
                }
                fall_transition ("scalar") {
                    values ("0.04");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!A_N";
                rise_power ("scalar") {
                    values ("0.001");
                }
                fall_power ("scalar") {
                    values ("0.001");
                }
            }
        }
    }
    cell ("bundle_cell") {
        area : 3.0;
        bundle ("AB") {
            members ("A", "A_N");
            direction : "input";
            capacitance : 0.001;
            pin ("A") {
                capacitance : 0.001;
            }
            pin ("A_N") {
                capacitance : 0.001;
            }
        }
        pin ("Y") {
            direction : "output";
            function : "A A_N";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("scalar") {
                    values ("0.1");
                }
                cell_fall ("scalar") {
                    values ("0.1");
                }
                rise_transition ("scalar") {
                    values ("0.04");
                }
                fall_transition ("scalar") {
                    values ("0.04");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : "positive_unate";
                cell_rise ("scalar") {
                    values ("0.1");
                }
                cell_fall ("scalar") {
                    values ("0.1");
                }
                rise_transition ("scalar") {
                    values ("0.04");
                }
                fall_transition ("scalar") {
                    values ("0.04");
                }
            }
        }
    }
    cell ("bus_cell") {
        area : 3.0;
        bus ("D") {
            bus_type : "bus2";
            direction : "input";
            capacitance : 0.001;
            pin ("D[1]") {
                capacitance : 0.001;
            }
            pin ("D[0]") {
                capacitance : 0.001;
            }
        }
        pin ("E") {
            direction : "input";
            capacitance : 0.001;
        }
        bus ("Y") {
            bus_type : "bus2";
            direction : "output";
            function : "D & E";
            timing () {
                related_bus_pins : "E";
                timing_sense : "positive_unate";
                cell_rise ("scalar") {
                    values ("0.1");
                }
                cell_fall ("scalar") {
                    values ("0.1");
                }
                rise_transition ("scalar") {
                    values ("0.04");
                }
                fall_transition ("scalar") {
                    values ("0.04");
                }
            }
            timing () {
                related_bus_pins : "D";
                timing_sense : "positive_unate";
                cell_rise ("scalar") {
                    values ("0.1");
                }
                cell_fall ("scalar") {
                    values ("0.1");
                }
                rise_transition ("scalar") {
                    values ("0.04");
                }
                fall_transition ("scalar") {
                    values ("0.04");
                }
            }
        }
        pin ("Z") {
            direction : "output";
            function : "D[1] | E";
            timing () {
                related_pin : "E D[1]";
                timing_sense : "positive_unate";
                cell_rise ("scalar") {
                    values ("0.1");
                }
                cell_fall ("scalar") {
                    values ("0.1");
                }
                rise_transition ("scalar") {
                    values ("0.04");
                }
                fall_transition ("scalar") {
                    values ("0.04");
                }
            }
        }
    }
}
