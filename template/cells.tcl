# The EFLAB cells built so far and what each one is.  Read by the grader, the characteriser,
# the block flow and the unmet list.  Paths are relative to the repository root.
#   kind     logic | tap | fill
#   lab      the lab folder (schematic <cell>.spice, Verilog model <cell>.v, instructions)
#   mag      the reference layout;  start: the lab's deliberately incomplete starting layout
#   inputs / outputs / function: the logic function, as a Tcl expr over the input names
namespace eval eflab::cells {
    variable cells [dict create \
        eflab__inv_1 [dict create kind logic lab labs/inv mag labs/inv/eflab__inv_1.mag \
                        start labs/inv/start/eflab__inv_1.mag schematic labs/inv/eflab__inv_1.spice \
                        verilog labs/inv/eflab__inv_1.v \
                        inputs {A} outputs {Y} function {Y {!$A}}] \
        eflab__tap_1 [dict create kind tap mag cells/eflab__tap_1.mag schematic cells/eflab__tap_1.spice] \
        eflab__fill_1 [dict create kind fill mag cells/eflab__fill_1.mag schematic cells/eflab__fill_1.spice] \
    ]
}
proc eflab::cells::get {cell key} {
    variable cells
    if {![dict exists $cells $cell]} { error "unknown cell $cell" }
    if {![dict exists $cells $cell $key]} { return "" }
    dict get $cells $cell $key
}
proc eflab::cells::names {{kind *}} {
    variable cells
    set r {}
    dict for {c d} $cells { if {[string match $kind [dict get $d kind]]} { lappend r $c } }
    return $r
}
# Find a cell from the name of its .mag file (cell name = file name).
proc eflab::cells::of_mag {mag} {
    set c [file rootname [file tail $mag]]
    variable cells
    if {[dict exists $cells $c]} { return $c }
    return ""
}
