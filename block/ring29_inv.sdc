# EFLAB routed block: timing set-up (EFLAB specification §9.4), read by block/sta.tcl after the
# corner's Liberty file.  eflab_lib_slew N and eflab_lib_pin_cap CELL PIN (defined by
# block/sta.tcl, from block/liberty.tcl) read that Liberty file: the N-th input-slew index of its
# tables and the capacitance of a pin.  The corner and RC pairs (§4.3) are in block/config.tcl.
set eflab_sdc_derate_early 0.95
set eflab_sdc_derate_late  1.05
set eflab_sdc_slew_index   3
set eflab_sdc_load_pins    4
set_timing_derate -early $eflab_sdc_derate_early
set_timing_derate -late  $eflab_sdc_derate_late
set eflab_sdc_input_slew [eflab_lib_slew $eflab_sdc_slew_index]
set_input_transition $eflab_sdc_input_slew [all_inputs]
set eflab_sdc_load [expr {$eflab_sdc_load_pins * [eflab_lib_pin_cap eflab__inv_1 A]}]
set_load $eflab_sdc_load [all_outputs]
