source [file join [file dirname [file normalize [info script]]] lib.tcl]
# The grader's coc_length check (grader/checks/coc.tcl) on self-written inputs: a netlist of the
# inverter (continuation line included) against CoC tables just past on each side, garbled or missing,
# and netlists whose gates are drawn one grid step off their CoC length.  Under EFLAB specification
# §3.3 revision 2 the table's l_coc_drawn_um is the CoC length, whose floor is the type's minimum L
# (§2.2): for the pfet (W 0.44) it is the kit minimum, 0.150.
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
# A copy of the case netlist with device DEV's l= replaced.
proc spice_with {name dev l} {
    set s [::eflab::test::readfile [file join $::cases lvs.spice]]
    set n [regsub -line "^($dev \[^\n\]*\\s)l=\[0-9.\]+" $s "\\1l=$l" s]
    if {$n == 0} { set n [regsub "($dev \[^\n\]*\n\\+ )l=\[0-9.\]+" $s "\\1l=$l" s] }
    if {$n != 1} { error "spice_with: no l= of $dev" }
    set d [::eflab::test::scratch coc_check/$name]
    ::eflab::test::writefile [file join $d lvs.spice] $s
    return [file join $d lvs.spice]
}
test grader.fail.min-l/coc-check-passes-at-coc-lengths {both devices at their drawn CoC lengths: PASS (the 0.40 V row is not used)} -body {
    lindex [judge [file join $cases coc.tsv]] 0
} -result PASS
test grader.fail.min-l/coc-check-pfet-coc-length-is-kit-minimum {the case table's pfet CoC length (W 0.44) is the type's minimum L of the specification, and the pfet drawn there passes} -body {
    set minl [dict get [::eflab::test::spec 2.2.min_l_um] sky130_fd_pr__pfet_01v8]
    set t [eflab::check::coc_table [file join $cases coc.tsv]]
    list [expr {abs([dict get $t {sky130_fd_pr__pfet_01v8 0.440}] - $minl) < 1e-9}] \
        [lindex [judge [file join $cases coc.tsv] [spice_with pfet-at-min X0 $minl]] 0]
} -result {1 PASS}
foreach {tag dev l} {pfet-drawn-0v145 X0 0.145 pfet-drawn-0v155 X0 0.155 nfet-drawn-0v410 X1 0.410 nfet-drawn-0v420 X1 0.420 nfet-drawn-min-l X1 0.15} {
    test grader.fail.min-l/coc-check-$tag-fails "$dev drawn at L $l, one grid step (or more) off its CoC length: FAIL naming that device only" -body [list \
        apply {{tag dev l} {
            lassign [judge [file join $::cases coc.tsv] [spice_with $tag $dev $l]] st det
            list $st [llength [split $det {;}]] [string match "$dev *L=$l, CoC length *" $det]
        }} $tag $dev $l] -result {FAIL 1 1}
}
foreach {tag row value} {nfet-plus-5nm 1 0.420 nfet-minus-5nm 1 0.410 pfet-plus-5nm 2 0.155 pfet-minus-5nm 2 0.145} {
    test grader.fail.min-l/coc-check-$tag-fails "the table's drawn CoC length 5 nm off the drawn L ($tag): FAIL naming that device only" -body {
        lassign [judge [table_with $tag $row l_coc_drawn_um $value]] st det
        list $st [llength [split $det {;}]]
    } -result {FAIL 1}
}
test grader.fail.min-l/coc-check-unconstrained-length-not-used {the check judges l_coc_drawn_um, not l_coc_um (equal in revision 2, where the gate-length margin is 0): a changed l_coc_um still PASSes} -body {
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
