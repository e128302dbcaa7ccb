# eflab__tap_1, hand-placed: 2 sites (0.92 um) wide.  A p+ tap (psubdiff) in the ptap band tied to
# VGND and an n+ tap (nsubdiff) in the ntap band tied to VPWR, each through one licon and li1.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set W 0.92
begin_cell eflab__tap_1
template_frame $W "CORE WELLTAP"
rect psubdiff 0.20 0.20 0.72 0.56
rect psubdiffcont 0.375 0.295 0.545 0.465
rect locali 0.355 -0.17 0.565 0.565
rect nsubdiff 0.20 4.50 0.72 4.86
rect nsubdiffcont 0.375 4.595 0.545 4.765
rect locali 0.355 4.495 0.565 5.27
rail_pins $W 1
end_cell eflab__tap_1 $env(EFLAB_OUTDIR)
