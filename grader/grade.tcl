# EFLAB grader (EFLAB specification §10.1): run inside Magic in batch mode,
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc grader/grade.tcl
# Environment:
#   EFLAB_MAG        the submitted .mag (cell name = file name)                  (required)
#   EFLAB_LAB        the lab folder holding <cell>.spice (schematic) and <cell>.v (model)
#   EFLAB_OUT        run folder (default build/grade/<cell>)
#   EFLAB_CHECKS     comma list of check names, or "all" (default)
#   EFLAB_REFERENCE  1: the cell is a reference cell, its LEF and Liberty are compared with lib/
#   EFLAB_RESULTS    file to append unmet-list results to (optional)
# Prints one "CHECK <name> PASS|FAIL <points>/<max> <detail>" line per check and "SCORE got/max";
# exits 1 when any check fails or the views cannot be built.
set eflab_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $eflab_root template template.tcl]
source [file join $eflab_root grader lib.tcl]
source [file join $eflab_root grader views.tcl]
source [file join $eflab_root template cells.tcl]
if {[file exists [file join $eflab_root template rules.tcl]]} { source [file join $eflab_root template rules.tcl] }
foreach f [lsort [glob -nocomplain [file join $eflab_root grader checks *.tcl]]] { source $f }

proc eflab::grade::main {} {
    variable root
    if {[catch {
        set mag [file normalize [eflab::grade::env EFLAB_MAG]]
        set cell [file rootname [file tail $mag]]
        set out [file normalize [eflab::grade::env EFLAB_OUT [file join $root build grade $cell]]]
        file mkdir $out
        set ctx [eflab::views::build $mag $out]
    } err]} {
        puts "CHECK views FAIL 0/1 views could not be built: [lindex [split $err \n] 0]"
        puts "SCORE 0/1"
        return 1
    }
    dict set ctx lab [eflab::grade::env EFLAB_LAB ""]
    dict set ctx reference [eflab::grade::env EFLAB_REFERENCE 0]
    dict set ctx root $root
    set nfail [eflab::grade::run_checks $ctx]
    if {[eflab::grade::env EFLAB_CHECKS all] eq "all"} {
        eflab::grade::result cell.$cell [expr {$nfail ? "unmet" : "met"}] \
            [expr {$nfail ? "$nfail grader check(s) failed" : "every grader check passed"}]
    }
    return [expr {$nfail ? 1 : 0}]
}

set rc [eflab::grade::main]
exit $rc
