source [file join [file dirname [file normalize [info script]]] lib.tcl]
# CI order (EFLAB specification §12.1): `make build-all` runs the central cells first (every cell
# graded), then the routed block, then the rest (characterisation, kit comparison, the figures of merit, CoC bench).  No sequential cell exists yet, so there is no
# middle group to place.  Last, the check of the committed reports against the twins the steps
# before it wrote (scripts/reports.tcl).  Read from `make -n build-all` (the commands make would
# run, in order).
set root $::eflab::test::root
proc order {} {
    lassign [::eflab::test::run make -C $::root -n build-all] rc out
    if {$rc} { error "make -n build-all failed: $out" }
    set seen {}
    foreach line [split $out \n] {
        foreach {key re} {cells {scripts/grade_all\.tcl} block {block/run\.tcl} char {bench/char/make\.tcl} compare {compare/compare\.tcl} figures {block/figures\.tcl} coc {bench/coc/coc\.tcl} reports {scripts/reports\.tcl}} {
            if {[regexp $re $line] && $key ni $seen} { lappend seen $key }
        }
    }
    return $seen
}
test ci.order/cells-then-block-then-rest {build-all grades the cells, then builds the block, then the rest, then checks the reports} -body {
    set o [order]
    list [lindex $o 0] [lindex $o 1] [lsort [lrange $o 2 end-1]] [lindex $o end]
} -result {cells block {char coc compare figures} reports}
test ci.order/every-part-in-build-all {build-all runs each of the seven parts once} -body {
    llength [order]
} -result 7
cleanupTests
