source [file join [file dirname [file normalize [info script]]] lib.tcl]
# The grader's coc_length check (grader/checks/coc.tcl) on self-written inputs: a netlist of the
# inverter (continuation line included) against CoC tables just past on each side, garbled or missing.
set root $::eflab::test::root
namespace eval eflab::grade {}
source [file join $root grader lib.tcl]
source [file join $root template cells.tcl]
source [file join $root grader checks coc.tcl]
set cases [file join $::eflab::test::cases coc_check]
proc judge {table {spice {}}} {
    if {$spice eq ""} { set spice [file join $::cases lvs.spice] }
    set ::env(EFLAB_COC_TABLE) $table
    set r [eflab::check::coc_length [dict create root $::root spice_lvs $spice]]
    unset ::env(EFLAB_COC_TABLE)
    return $r
}
# A copy of the case table with one field of one row replaced.
proc table_with {name row col value} {
    set lines [split [string trim [::eflab::test::readfile [file join $::cases coc.tsv]]] \n]
    set hdr [split [lindex $lines 0] \t]
    set f [split [lindex $lines $row] \t]
    lset f [lsearch -exact $hdr $col] $value
    lset lines $row [join $f \t]
    set d [::eflab::test::scratch coc_check/$name]
    ::eflab::test::writefile [file join $d coc.tsv] "[join $lines \n]\n"
    return [file join $d coc.tsv]
}
test grader.fail.min-l/coc-check-passes-at-coc-lengths {both devices at their drawn CoC lengths: PASS (the 0.40 V row is not used)} -body {
    lindex [judge [file join $cases coc.tsv]] 0
} -result PASS
foreach {tag row value} {nfet-plus-5nm 1 0.420 nfet-minus-5nm 1 0.410 pfet-plus-5nm 2 0.175 pfet-minus-5nm 2 0.165} {
    test grader.fail.min-l/coc-check-$tag-fails "the table's drawn CoC length 5 nm off the drawn L ($tag): FAIL naming that device only" -body {
        lassign [judge [table_with $tag $row l_coc_drawn_um $value]] st det
        list $st [llength [split $det {;}]]
    } -result {FAIL 1}
}
test grader.fail.min-l/coc-check-unconstrained-length-not-used {the unconstrained l_coc_um is reported, the drawn column judged: PASS} -body {
    lindex [judge [table_with unconstrained 2 l_coc_um 0.155]] 0
} -result PASS
test grader.fail.min-l/coc-check-width-not-in-table-fails {a device whose width has no CoC row FAILs} -body {
    lassign [judge [table_with width 2 w_um 0.420]] st det
    list $st [string match "*no CoC length for this type and width*" $det]
} -result {FAIL 1}
test grader.fail.min-l/coc-check-missing-table-fails {a missing table is an error (FAIL through the grader)} -body {
    catch {judge /nonexistent/coc.tsv}
} -result 1
test grader.fail.min-l/coc-check-garbled-table-fails {a table line with a field dropped is an error} -body {
    set d [::eflab::test::scratch coc_check/garbled]
    set s [::eflab::test::readfile [file join $cases coc.tsv]]
    ::eflab::test::writefile [file join $d coc.tsv] [regsub {\t0\.415\t0\.460} $s "\t0.460"]
    catch {judge [file join $d coc.tsv]}
} -result 1
test grader.fail.min-l/coc-check-missing-column-fails {a table without l_coc_drawn_um is an error} -body {
    set d [::eflab::test::scratch coc_check/nocol]
    set lines {}
    foreach l [split [string trim [::eflab::test::readfile [file join $cases coc.tsv]]] \n] { lappend lines [join [lrange [split $l \t] 0 8] \t] }
    ::eflab::test::writefile [file join $d coc.tsv] "[join $lines \n]\n"
    catch {judge [file join $d coc.tsv]}
} -result 1
test grader.fail.min-l/coc-check-no-device-fails {a netlist with no transistor FAILs} -body {
    set d [::eflab::test::scratch coc_check/nodev]
    ::eflab::test::writefile [file join $d lvs.spice] ".subckt eflab__inv_1 A Y VGND VPWR VNB VPB\n.ends\n"
    lindex [judge [file join $cases coc.tsv] [file join $d lvs.spice]] 0
} -result FAIL
test grader.fail.min-l/coc-check-device-without-l-fails {a device line without l= is an error} -body {
    set d [::eflab::test::scratch coc_check/nol]
    ::eflab::test::writefile [file join $d lvs.spice] ".subckt eflab__inv_1 A Y VGND VPWR VNB VPB\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.44\n.ends\n"
    catch {judge [file join $cases coc.tsv] [file join $d lvs.spice]}
} -result 1
cleanupTests
