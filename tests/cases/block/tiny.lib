/* Tiny Liberty written for tests/test_block.tcl only: eflab__inv_1 with made-up tables.
   Not a characterisation: its numbers are chosen to be easy to check by hand. */
library (eflab_test_tiny) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1,ff) ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 0.2 ;
  voltage_map (VPWR, 0.2) ;
  voltage_map (VGND, 0.0) ;
  default_max_transition : 50000 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("100, 1000, 4000, 16000, 50000") ;
    index_2 ("0.5, 1, 2, 4, 8") ;
  }
  cell (eflab__inv_1) {
    area : 7.038 ;
    pg_pin (VPWR) { pg_type : primary_power ; voltage_name : VPWR ; }
    pg_pin (VGND) { pg_type : primary_ground ; voltage_name : VGND ; }
    pin (A) {
      direction : input ;
      capacitance : 0.75 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      max_capacitance : 8 ;
      max_transition : 50000 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_5x5) {
          values ("1000, 1200, 1600, 2400, 4000", \
                  "1100, 1300, 1700, 2500, 4100", \
                  "1400, 1600, 2000, 2800, 4400", \
                  "2600, 2800, 3200, 4000, 5600", \
                  "6000, 6200, 6600, 7400, 9000") ;
        }
        rise_transition (delay_5x5) {
          values ("1500, 1900, 2700, 4300, 7500", \
                  "1600, 2000, 2800, 4400, 7600", \
                  "1900, 2300, 3100, 4700, 7900", \
                  "3100, 3500, 4300, 5900, 9100", \
                  "6500, 6900, 7700, 9300, 12500") ;
        }
        cell_fall (delay_5x5) {
          values ("2000, 2400, 3200, 4800, 8000", \
                  "2100, 2500, 3300, 4900, 8100", \
                  "2400, 2800, 3600, 5200, 8400", \
                  "3600, 4000, 4800, 6400, 9600", \
                  "7000, 7400, 8200, 9800, 13000") ;
        }
        fall_transition (delay_5x5) {
          values ("3000, 3800, 5400, 8600, 15000", \
                  "3100, 3900, 5500, 8700, 15100", \
                  "3400, 4200, 5800, 9000, 15400", \
                  "4600, 5000, 6600, 9800, 16200", \
                  "8000, 8800, 10400, 13600, 20000") ;
        }
      }
    }
  }
}
