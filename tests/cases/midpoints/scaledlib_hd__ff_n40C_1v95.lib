/* subset of lib/scaledlib_hd__ff_n40C_1v95.lib to 1 cells, written by scaledlib 0.1.0 */
library ("scaledlib_hd__ff_n40C_1v95") {
    technology(cmos);
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    default_operating_conditions : "ff_n40C_1v95";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    nom_voltage : 1.9500000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    capacitive_load_unit(1.0000000000, "pf");
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.9500000000;
        process : 1.0000000000;
        temperature : -40.000000000;
        tree_type : "balanced_tree";
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.9500000000);
    voltage_map("VPWR", 1.9500000000);
    lu_table_template ("delay_template_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000");
        index_2("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000");
    }
    lu_table_template ("delay_template_7x8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000");
        index_2("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000");
    }
    lu_table_template ("delay_template_7x9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000");
        index_2("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000");
    }
    lu_table_template ("delay_template_7x12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000");
        index_2("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000, 10.00000000, 11.00000000, 12.00000000");
    }
    lu_table_template ("delay_template_8x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000");
        index_2("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000");
    }
    lu_table_template ("delay_template_8x10") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000");
        index_2("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000, 10.00000000");
    }
    lu_table_template ("delay_template_9x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000");
        index_2("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000");
    }
    lu_table_template ("delay_template_10x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000, 10.00000000");
        index_2("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000");
    }
    lu_table_template ("delay_template_10x9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000, 10.00000000");
        index_2("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000");
    }
    lu_table_template ("delay_template_10x10") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000, 10.00000000");
        index_2("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000, 10.00000000");
    }
    lu_table_template ("delay_template_11x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000, 10.00000000, 11.00000000");
        index_2("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000");
    }
    lu_table_template ("delay_template_11x8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000, 10.00000000, 11.00000000");
        index_2("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000");
    }
    lu_table_template ("delay_template_11x9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000, 10.00000000, 11.00000000");
        index_2("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000");
    }
    lu_table_template ("delay_template_12x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000, 10.00000000, 11.00000000, 12.00000000");
        index_2("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000");
    }
    lu_table_template ("delay_template_12x8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000, 10.00000000, 11.00000000, 12.00000000");
        index_2("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000");
    }
    lu_table_template ("delay_template_12x12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000, 10.00000000, 11.00000000, 12.00000000");
        index_2("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000, 10.00000000, 11.00000000, 12.00000000");
    }
    lu_table_template ("delay_template_13x11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000, 10.00000000, 11.00000000, 12.00000000, 13.00000000");
        index_2("1.000000000, 2.000000000, 3.000000000, 4.000000000, 5.000000000, 6.000000000, 7.000000000, 8.000000000, 9.000000000, 10.00000000, 11.00000000");
    }
    cell ("sky130_fd_sc_hd__einvp_2") {
        area : 8.758400000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.004189525641;
            rise_capacitance : 0.004189994872;
            fall_capacitance : 0.004189056410;
            max_transition : 1.500000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("TE") {
            direction : "input";
            capacitance : 0.003085189744;
            rise_capacitance : 0.003139610256;
            fall_capacitance : 0.003030769231;
            max_transition : 1.500000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Z") {
            direction : "output";
            capacitance : 0.003000874359;
            rise_capacitance : 0.003058974359;
            fall_capacitance : 0.002942774359;
            function : "(!A)";
            three_state : "(!TE)";
            max_capacitance : 0.1898363744;
            max_transition : 1.500000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_template_12x12") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.08780345000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572500, 1.075371500, 1.500000000");
                    index_2("0.003442774359, 0.004284594359, 0.005414179359, 0.006543764359, 0.009575169359, 0.01260657436, 0.02074177436, 0.02887697436, 0.05070902436, 0.07254107436, 0.1018358494, 0.1897201744");
                    values("0.009498227000, 0.01135813000, 0.01366036000, 0.01585013000, 0.02148650000, 0.02697905000, 0.04151354000, 0.05595612000, 0.09461476000, 0.1332342000, 0.1850379000, 0.3404200000", \
                        "0.01165417000, 0.01429406000, 0.01719089000, 0.01962610000, 0.02531884000, 0.03085949000, 0.04547666000, 0.05996227000, 0.09867016000, 0.1373099000, 0.1891272000, 0.3445248000", \
                        "0.01263710000, 0.01666924000, 0.02109125000, 0.02483742000, 0.03304312000, 0.03973134000, 0.05467033000, 0.06916818000, 0.1079105000, 0.1465693000, 0.1984012000, 0.3538170000", \
                        "0.01165783000, 0.01683577000, 0.02254636000, 0.02739553000, 0.03800748000, 0.04662865000, 0.06501620000, 0.07996581000, 0.1186370000, 0.1572777000, 0.2091008000, 0.3645099000", \
                        "0.009786929000, 0.01585918000, 0.02258145000, 0.02831225000, 0.04088963000, 0.05110872000, 0.07282975000, 0.09024044000, 0.1294767000, 0.1680601000, 0.2198491000, 0.3752235000", \
                        "0.003845134000, 0.01156758000, 0.02010441000, 0.02740839000, 0.04355199000, 0.05673414000, 0.08474601000, 0.1070819000, 0.1542564000, 0.1932084000, 0.2448309000, 0.4000239000", \
                        "-0.003366267000, 0.005727411000, 0.01573870000, 0.02429157000, 0.04323467000, 0.05877088000, 0.09189696000, 0.1183052000, 0.1738456000, 0.2181347000, 0.2700971000, 0.4249768000", \
                        "-0.02247446000, -0.01080412000, 0.001996754000, 0.01289418000, 0.03696504000, 0.05674160000, 0.09917629000, 0.1331522000, 0.2045050000, 0.2610575000, 0.3248444000, 0.4830674000", \
                        "-0.04343280000, -0.02970078000, -0.01462803000, -0.001805031000, 0.02646468000, 0.04964889000, 0.09945982000, 0.1394950000, 0.2237591000, 0.2904697000, 0.3654933000, 0.5419098000", \
                        "-0.06881489000, -0.05312382000, -0.03584322000, -0.02112734000, 0.01130752000, 0.03787085000, 0.09488738000, 0.1407932000, 0.2377194000, 0.3145217000, 0.4007858000, 0.6027653000", \
                        "-0.09499661000, -0.07766056000, -0.05848370000, -0.04212021000, -0.006023560000, 0.02353072000, 0.08689459000, 0.1379091000, 0.2458709000, 0.3315666000, 0.4278040000, 0.6526457000", \
                        "-0.1487724000, -0.1288010000, -0.1064764000, -0.08732868000, -0.04495038000, -0.01021033000, 0.06420361000, 0.1240349000, 0.2508658000, 0.3518809000, 0.4654585000, 0.7304080000");
                }
                cell_rise ("delay_template_11x9") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.08780345000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572500, 1.500000000");
                    index_2("0.003558974359, 0.004400794359, 0.006659964359, 0.01272277436, 0.02085797436, 0.02899317436, 0.05082522436, 0.07265727436, 0.1898363744");
                    values("0.02019310000, 0.02692080000, 0.04396797000, 0.08590488000, 0.1396275000, 0.1926182000, 0.3339254000, 0.4748527000, 1.230266000", \
                        "0.02462398000, 0.03062559000, 0.04672002000, 0.08850544000, 0.1427155000, 0.1960717000, 0.3378896000, 0.4790545000, 1.234849000", \
                        "0.03457017000, 0.04182159000, 0.05703669000, 0.09764490000, 0.1516745000, 0.2052044000, 0.3475571000, 0.4890742000, 1.245547000", \
                        "0.04273708000, 0.05168087000, 0.07029519000, 0.1100816000, 0.1635654000, 0.2169141000, 0.3593071000, 0.5009935000, 1.257985000", \
                        "0.04970890000, 0.06002547000, 0.08145976000, 0.1232533000, 0.1762311000, 0.2293182000, 0.3715013000, 0.5132068000, 1.270501000", \
                        "0.06383655000, 0.07639480000, 0.1029498000, 0.1537412000, 0.2067543000, 0.2592509000, 0.4006845000, 0.5421594000, 1.299597000", \
                        "0.07684516000, 0.09086260000, 0.1211659000, 0.1797945000, 0.2382246000, 0.2901539000, 0.4307794000, 0.5718754000, 1.328989000", \
                        "0.1051260000, 0.1213945000, 0.1574292000, 0.2297466000, 0.3023814000, 0.3620069000, 0.5019864000, 0.6420801000, 1.397624000", \
                        "0.1321580000, 0.1500800000, 0.1899978000, 0.2720874000, 0.3559427000, 0.4248350000, 0.5746831000, 0.7137288000, 1.467200000", \
                        "0.1624538000, 0.1819010000, 0.2253381000, 0.3158659000, 0.4101729000, 0.4880920000, 0.6567204000, 0.7974539000, 1.548255000", \
                        "0.2506779000, 0.2732693000, 0.3244560000, 0.4322136000, 0.5481727000, 0.6463181000, 0.8607904000, 1.035626000, 1.795268000");
                }
                fall_transition ("delay_template_11x7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572500, 1.075371500, 1.500000000");
                    index_2("0.003442774359, 0.004284594359, 0.006543764359, 0.01260657436, 0.02887697436, 0.07254107436, 0.1897201744");
                    values("0.004572785000, 0.006416315000, 0.01174234000, 0.02604354000, 0.06441968000, 0.1674115000, 0.4438066000", \
                        "0.006595659000, 0.008729447000, 0.01281318000, 0.02604811000, 0.06442031000, 0.1674120000, 0.4438063000", \
                        "0.01017684000, 0.01290556000, 0.01868222000, 0.03031229000, 0.06475249000, 0.1674119000, 0.4438064000", \
                        "0.01728690000, 0.02141229000, 0.02964823000, 0.04513205000, 0.07549592000, 0.1680214000, 0.4438065000", \
                        "0.02439125000, 0.02959679000, 0.04007058000, 0.05933906000, 0.09454243000, 0.1765976000, 0.4438062000", \
                        "0.03100376000, 0.03703950000, 0.04920340000, 0.07172136000, 0.1117992000, 0.1913159000, 0.4442127000", \
                        "0.04537875000, 0.05286802000, 0.06798927000, 0.09624561000, 0.1463094000, 0.2356857000, 0.4599733000", \
                        "0.05917924000, 0.06771522000, 0.08513737000, 0.1177335000, 0.1760730000, 0.2779353000, 0.4903056000", \
                        "0.07475995000, 0.08415772000, 0.1037479000, 0.1404963000, 0.2067196000, 0.3218166000, 0.5361093000", \
                        "0.09017646000, 0.1001678000, 0.1215407000, 0.1619053000, 0.2347852000, 0.3619197000, 0.5885231000", \
                        "0.1209014000, 0.1314865000, 0.1555602000, 0.2020971000, 0.2860601000, 0.4341209000, 0.6914727000");
                }
                rise_transition ("delay_template_10x9") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.08780345000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572500, 1.500000000");
                    index_2("0.003558974359, 0.004400794359, 0.005530379359, 0.006659964359, 0.01272277436, 0.02085797436, 0.02899317436, 0.07265727436, 0.1898363744");
                    values("0.01851186000, 0.02628850000, 0.03660466000, 0.04684503000, 0.1014344000, 0.1744891000, 0.2475073000, 0.6393057000, 1.690656000", \
                        "0.01836011000, 0.02602671000, 0.03644216000, 0.04674421000, 0.1014281000, 0.1744886000, 0.2475065000, 0.6393056000, 1.690656000", \
                        "0.02490091000, 0.03022819000, 0.03859117000, 0.04765266000, 0.1013785000, 0.1744871000, 0.2475066000, 0.6393056000, 1.690656000", \
                        "0.02920508000, 0.03844381000, 0.04529419000, 0.05307583000, 0.1018579000, 0.1744722000, 0.2475062000, 0.6393056000, 1.690656000", \
                        "0.03244547000, 0.04185177000, 0.05280825000, 0.06031615000, 0.1051355000, 0.1744283000, 0.2475015000, 0.6393055000, 1.690656000", \
                        "0.04713067000, 0.05909279000, 0.07278490000, 0.08473342000, 0.1344210000, 0.1915684000, 0.2555238000, 0.6393055000, 1.690656000", \
                        "0.06187944000, 0.07545595000, 0.09173664000, 0.1061972000, 0.1664600000, 0.2269610000, 0.2832234000, 0.6405521000, 1.690656000", \
                        "0.07611821000, 0.09042238000, 0.1081386000, 0.1243247000, 0.1932531000, 0.2622906000, 0.3195100000, 0.6526756000, 1.690656000", \
                        "0.09231817000, 0.1070883000, 0.1257460000, 0.1431720000, 0.2200754000, 0.2976014000, 0.3614982000, 0.6773247000, 1.690656000", \
                        "0.1406027000, 0.1558424000, 0.1758286000, 0.1950175000, 0.2861675000, 0.3842375000, 0.4648565000, 0.7880217000, 1.708467000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("delay_template_12x12") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572500, 1.075371500, 1.287685750, 1.500000000");
                    index_2("0.003442774359, 0.004284594359, 0.005414179359, 0.006543764359, 0.009575169359, 0.01260657436, 0.02074177436, 0.02887697436, 0.05070902436, 0.07254107436, 0.1018358494, 0.1897201744");
                    values("0.009661723000, 0.01125564000, 0.01327650000, 0.01527593000, 0.02063810000, 0.02599961000, 0.04038435000, 0.05476674000, 0.09336350000, 0.1319591000, 0.1837475000, 0.3391121000", \
                        "0.01195849000, 0.01408830000, 0.01658810000, 0.01885607000, 0.02436824000, 0.02973802000, 0.04413544000, 0.05852303000, 0.09712500000, 0.1357226000, 0.1875124000, 0.3428786000", \
                        "0.01396608000, 0.01716616000, 0.02079745000, 0.02396122000, 0.03118176000, 0.03741959000, 0.05235737000, 0.06680598000, 0.1054733000, 0.1440965000, 0.1959029000, 0.3512881000", \
                        "0.01272981000, 0.01781147000, 0.02351045000, 0.02841743000, 0.03932627000, 0.04832696000, 0.06796107000, 0.08450536000, 0.1242475000, 0.1630405000, 0.2149595000, 0.3704728000", \
                        "0.007315104000, 0.01415189000, 0.02176310000, 0.02827533000, 0.04263284000, 0.05436096000, 0.07943647000, 0.09971112000, 0.1446002000, 0.1844060000, 0.2365812000, 0.3923871000", \
                        "-0.0002689583000, 0.008127472000, 0.01742607000, 0.02533702000, 0.04268191000, 0.05676595000, 0.08664778000, 0.1105115000, 0.1615909000, 0.2046253000, 0.2578608000, 0.4141129000", \
                        "-0.02246157000, -0.01082239000, 0.001922141000, 0.01267439000, 0.03601050000, 0.05477140000, 0.09415611000, 0.1252409000, 0.1902334000, 0.2422184000, 0.3027457000, 0.4634996000", \
                        "-0.04872931000, -0.03413094000, -0.01825927000, -0.004955220000, 0.02369663000, 0.04655537000, 0.09417716000, 0.1314951000, 0.2088395000, 0.2697886000, 0.3389133000, 0.5116638000", \
                        "-0.08227620000, -0.06447553000, -0.04522886000, -0.02918442000, 0.005124804000, 0.03230245000, 0.08851213000, 0.1322762000, 0.2223837000, 0.2928224000, 0.3718013000, 0.5616207000", \
                        "-0.1183712000, -0.09750574000, -0.07504536000, -0.05640255000, -0.01675960000, 0.01445747000, 0.07862627000, 0.1283132000, 0.2300868000, 0.3092281000, 0.3974656000, 0.6053207000", \
                        "-0.1564210000, -0.1325961000, -0.1070381000, -0.08589669000, -0.04114829000, -0.006087219000, 0.06560063000, 0.1208416000, 0.2334900000, 0.3207265000, 0.4176336000, 0.6434701000", \
                        "-0.1960492000, -0.1693477000, -0.1407835000, -0.1172201000, -0.06753868000, -0.02877914000, 0.05009902000, 0.1106183000, 0.2335399000, 0.3283980000, 0.4334779000, 0.6767551000");
                }
                cell_rise ("delay_template_11x8") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572500, 1.075371500, 1.287685750, 1.500000000");
                    index_2("0.003558974359, 0.004400794359, 0.006659964359, 0.009691369359, 0.01272277436, 0.02899317436, 0.07265727436, 0.1898363744");
                    values("0.04045792000, 0.04617428000, 0.06097972000, 0.08060134000, 0.1001725000, 0.2050743000, 0.4864563000, 1.241525000", \
                        "0.04453647000, 0.05025566000, 0.06506189000, 0.08468261000, 0.1042542000, 0.2091560000, 0.4905379000, 1.245606000", \
                        "0.05139391000, 0.05717203000, 0.07201337000, 0.09163663000, 0.1112074000, 0.2161081000, 0.4974897000, 1.252558000", \
                        "0.05843664000, 0.06434871000, 0.07932972000, 0.09901232000, 0.1186304000, 0.2235400000, 0.5049227000, 1.259991000", \
                        "0.06120559000, 0.06756648000, 0.08300160000, 0.1027817000, 0.1223915000, 0.2273970000, 0.5088128000, 1.263885000", \
                        "0.05630949000, 0.06324569000, 0.07942960000, 0.09946869000, 0.1191262000, 0.2241389000, 0.5056306000, 1.260708000", \
                        "0.04752476000, 0.05502437000, 0.07206513000, 0.09251138000, 0.1122738000, 0.2173429000, 0.4988618000, 1.253970000", \
                        "0.03460875000, 0.04274655000, 0.06079322000, 0.08184961000, 0.1018126000, 0.2070208000, 0.4885539000, 1.243714000", \
                        "0.01972319000, 0.02847777000, 0.04752455000, 0.06927830000, 0.08952477000, 0.1949605000, 0.4765352000, 1.231736000", \
                        "0.003445475000, 0.01279126000, 0.03283211000, 0.05531607000, 0.07592147000, 0.1816724000, 0.4633214000, 1.218560000", \
                        "-0.01387490000, -0.003965831000, 0.01705776000, 0.04028083000, 0.06130307000, 0.1674586000, 0.4492186000, 1.204486000");
                }
                fall_transition ("delay_template_9x7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 0.8630572500, 1.500000000");
                    index_2("0.003442774359, 0.004284594359, 0.006543764359, 0.01260657436, 0.02887697436, 0.07254107436, 0.1897201744");
                    values("0.005061339000, 0.006751225000, 0.01180293000, 0.02604149000, 0.06441799000, 0.1674110000, 0.4438066000", \
                        "0.007115366000, 0.008737624000, 0.01304669000, 0.02627593000, 0.06441735000, 0.1674114000, 0.4438065000", \
                        "0.01127198000, 0.01323362000, 0.01794948000, 0.02958096000, 0.06488852000, 0.1674112000, 0.4438066000", \
                        "0.01914666000, 0.02183959000, 0.02800780000, 0.04115716000, 0.07232083000, 0.1680452000, 0.4438062000", \
                        "0.03399403000, 0.03778866000, 0.04645187000, 0.06417360000, 0.09936787000, 0.1832642000, 0.4443409000", \
                        "0.04916246000, 0.05379333000, 0.06445682000, 0.08628985000, 0.1279242000, 0.2138280000, 0.4540008000", \
                        "0.06345067000, 0.06870135000, 0.08090208000, 0.1060294000, 0.1534922000, 0.2455261000, 0.4733596000", \
                        "0.07929814000, 0.08512722000, 0.09877618000, 0.1270650000, 0.1804321000, 0.2804128000, 0.5036358000", \
                        "0.1246514000, 0.1317700000, 0.1487258000, 0.1843013000, 0.2517884000, 0.3743803000, 0.6136825000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.003558974359, 0.004400794359, 0.006659964359, 0.01272277436, 0.02899317436, 0.07265727436, 0.1898363744");
                    values("0.01981934000, 0.02710374000, 0.04711528000, 0.1014546000, 0.2475068000, 0.6393055000, 1.690656000", \
                        "0.01982219000, 0.02710986000, 0.04711759000, 0.1014535000, 0.2475068000, 0.6393057000, 1.690656000", \
                        "0.02009709000, 0.02731868000, 0.04720287000, 0.1014616000, 0.2475066000, 0.6393056000, 1.690656000", \
                        "0.02078446000, 0.02784087000, 0.04754129000, 0.1016002000, 0.2475175000, 0.6393056000, 1.690656000", \
                        "0.02282913000, 0.02948673000, 0.04841958000, 0.1018111000, 0.2476427000, 0.6393327000, 1.690656000", \
                        "0.02771320000, 0.03401476000, 0.05161621000, 0.1028885000, 0.2477337000, 0.6394526000, 1.690678000", \
                        "0.03744571000, 0.04386190000, 0.06091343000, 0.1082899000, 0.2488479000, 0.6396416000, 1.690807000");
                }
                related_pin : "TE";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("delay_template_7x7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.003442774359, 0.004284594359, 0.006543764359, 0.01260657436, 0.02887697436, 0.07254107436, 0.1897201744");
                    values("0.1142338000, 0.1142338000, 0.1142338000, 0.1142338000, 0.1142338000, 0.1142338000, 0.1142338000", \
                        "0.1190655000, 0.1190655000, 0.1190655000, 0.1190655000, 0.1190655000, 0.1190655000, 0.1190655000", \
                        "0.1294655000, 0.1294655000, 0.1294655000, 0.1294655000, 0.1294655000, 0.1294655000, 0.1294655000", \
                        "0.1490292000, 0.1490292000, 0.1490292000, 0.1490292000, 0.1490292000, 0.1490292000, 0.1490292000", \
                        "0.1833570000, 0.1833570000, 0.1833570000, 0.1833570000, 0.1833570000, 0.1833570000, 0.1833570000", \
                        "0.2452759000, 0.2452759000, 0.2452759000, 0.2452759000, 0.2452759000, 0.2452759000, 0.2452759000", \
                        "0.3630512000, 0.3630512000, 0.3630512000, 0.3630512000, 0.3630512000, 0.3630512000, 0.3630512000");
                }
                cell_rise ("delay_template_7x7") {
                    index_1("0.01000000000, 0.02305060000, 0.05313290000, 0.1224740000, 0.2823110000, 0.6507430000, 1.500000000");
                    index_2("0.003558974359, 0.004400794359, 0.006659964359, 0.01272277436, 0.02899317436, 0.07265727436, 0.1898363744");
                    values("0.01638258000, 0.01638258000, 0.01638258000, 0.01638258000, 0.01638258000, 0.01638258000, 0.01638258000", \
                        "0.01368707000, 0.01368707000, 0.01368707000, 0.01368707000, 0.01368707000, 0.01368707000, 0.01368707000", \
                        "0.01088464000, 0.01088464000, 0.01088464000, 0.01088464000, 0.01088464000, 0.01088464000, 0.01088464000", \
                        "0.009550343000, 0.009550343000, 0.009550343000, 0.009550343000, 0.009550343000, 0.009550343000, 0.009550343000", \
                        "0.005783817000, 0.005783817000, 0.005783817000, 0.005783817000, 0.005783817000, 0.005783817000, 0.005783817000", \
                        "-0.005810117000, -0.005810117000, -0.005810117000, -0.005810117000, -0.005810117000, -0.005810117000, -0.005810117000", \
                        "-0.03635550000, -0.03635550000, -0.03635550000, -0.03635550000, -0.03635550000, -0.03635550000, -0.03635550000");
                }
                fall_transition ("scalar") {
                    values("0.000000000");
                }
                rise_transition ("scalar") {
                    values("0.000000000");
                }
                related_pin : "TE";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}
