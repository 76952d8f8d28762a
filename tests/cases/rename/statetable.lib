/* a clock gate built on a statetable, with pins A and A_N whose names are prefixes of each other */
library ("rename_statetable") {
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
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    cell ("clock_gate") {
        area : 5.0;
        clock_gating_integrated_cell : "latch_posedge";
        leakage_power () {
            value : 0.01;
            when : "!CLK&GATE&!A&A_N";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            clock_gate_clock_pin : "true";
            clock : "true";
            direction : "input";
            capacitance : 0.002;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("GATE") {
            clock_gate_enable_pin : "true";
            direction : "input";
            capacitance : 0.002;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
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
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A_N") {
            direction : "input";
            capacitance : 0.001;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("GCLK") {
            clock_gate_out_pin : "true";
            direction : "output";
            state_function : "(CLK*M0)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("scalar") {
                    values ("0.2");
                }
                cell_fall ("scalar") {
                    values ("0.2");
                }
                rise_transition ("scalar") {
                    values ("0.05");
                }
                fall_transition ("scalar") {
                    values ("0.05");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(A&!A_N) | (A' A_N)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A A_N";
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
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L, L H : - : H, H - : - : N";
        }
    }
}
