# eflab__fill_1, hand-placed: 1 site (0.46 um) wide.  Rails, wells and implant bands only.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set W 0.46
begin_cell eflab__fill_1
template_frame $W "CORE SPACER"
rail_pins $W 1
end_cell eflab__fill_1 $env(EFLAB_OUTDIR)
