/* EFLAB test input (tests/test_liberty.tcl): a small Liberty file for the comparison's limits. */
library (mini_tt_025C_0v20) {
    delay_model : table_lookup ;
    time_unit : "1us" ;
    capacitive_load_unit (1, ff) ;
    nom_voltage : 0.2 ;
    lu_table_template (t2) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1, 2") ;
        index_2 ("1, 2") ;
    }
    cell (c1) {
        area : 1 ;
        pin (A) {
            direction : input ;
            capacitance : 2 ;
        }
        pin (Y) {
            direction : output ;
            function : "(!A)" ;
            max_transition : 2 ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise (t2) {
                    values ("100, 200", \
                            "0.000001, 400") ;
                }
                cell_fall (t2) {
                    values ("100, 200", \
                            "300, 400") ;
                }
            }
        }
    }
}
