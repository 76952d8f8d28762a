/* three cells and one template under a full header; every merge case is this library with one item changed */
library ("base") {
    define (drive_class, cell, string);
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
    }
    lu_table_template ("del_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }
    cell ("inv_1") {
        area : 3.75;
        drive_class : "x1";
        pin ("A") {
            direction : input;
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.021, 0.043", \
                        "0.031, 0.062");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.017, 0.030", \
                        "0.026, 0.048");
                }
            }
        }
    }
    cell ("buf_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0017;
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.052, 0.071", \
                        "0.064, 0.085");
                }
            }
        }
    }
    cell ("tap_1") {
        dont_touch : true;
        pin ("VPWR") {
            direction : input;
        }
    }
}
