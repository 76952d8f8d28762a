/* block comment
   over two lines */
// line comment
library (syntax) {
    define(def_sim_opt,library,string);
    define (sim_opt, timing, string)
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : 1ns;
    revision : 1.0000000000;
    nom_voltage : -1e-3
    default_wire_load_mode : top;
    capacitive_load_unit(1.0000000000, "pf");
    fanout_length( 1, 23.2746);
    library_features("report_delay_calculation") ;
    cell ("x") { /* comment after a brace */
        area : 6.2560000000;
        pin (A) {
            direction : input;
        }
        pin (B)
        {
            direction : "input" // comment after a value
        }
        pin (Z) {
            direction : "output";
            function : (!A&B) ;
            three_state : "TE_B";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_3_2") {
                    index_1("0.01, 0.02, \
0.04");
                    index_2 ( "0.001, 0.002" ) ;
                    values("0.1, 0.2", \
                        "0.3, 0.4", \
                        "0.5, 0.6");
                }
            }
        }
        ff (IQ,IQ_N) {
            next_state : "A";
        }
        statetable ("A B", "Q") { table : "L L : - : L, \
H - : - : H"; }
    }
}
