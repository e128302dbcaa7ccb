source [file join [file dirname [file normalize [info script]]] lib.tcl]
# EFLAB specification §10.2: the grader must fail a cell with a single contact where two fit and a
# lab cell drawn at minimum L where its CoC length is required.  Each fault is a patch applied to a
# copy of the reference layout; the grader runs on the copy with the gates named.
set root $::eflab::test::root
proc grade_copy {name patch checks} {
    set d [::eflab::test::scratch grader-fail/$name]
    set mag [::eflab::test::patched_copy [file join $::root labs inv eflab__inv_1.mag] \
        [file join $::root tests faults $patch] $d]
    lassign [::eflab::test::run env EFLAB_MAG=$mag EFLAB_LAB=[file join $::root labs inv] \
        EFLAB_OUT=[file join $d out] EFLAB_CHECKS=$checks EFLAB_REFERENCE=0 \
        magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        [file join $::root grader grade.tcl] < /dev/null] rc out
    set lines [regexp -all -inline -line {^(?:CHECK|SCORE) .*$} $out]
    return [list $rc $lines]
}
proc status_of {lines check} {
    foreach l $lines { if {[regexp "^CHECK $check (PASS|FAIL) " $l -> s]} { return $s } }
    return missing
}
proc detail_of {lines check} {
    foreach l $lines { if {[regexp "^CHECK $check (?:PASS|FAIL) \\d+/\\d+ ?(.*)$" $l -> d]} { return $d } }
    return ""
}
# No device contact of the redrawn inv holds two cuts (each of its licon overlaps fits one), so the
# single contact is planted on the VGND rail's li1/met1 overlap, which holds three mcon and needs two
# (tests/faults/single-contact.patch).
test grader.fail.single-contact/double-cuts-fails {one mcon left on the VGND rail where two fit: double_cuts FAILS on that overlap alone, lvs passes, exit 1} -body {
    lassign [grade_copy single single-contact.patch double_cuts,lvs] rc lines
    list $rc [status_of $lines double_cuts] [status_of $lines lvs] \
        [string match "1 overlap(s) with a single cut where two fit: mcon at (0.000,-0.170;1.380,0.240) has 1 cut(s) where 2 fit" [detail_of $lines double_cuts]]
} -result {1 FAIL PASS 1}
test grader.fail.single-contact/reference-passes {the reference's contacts pass double_cuts} -body {
    set d [::eflab::test::scratch grader-fail/ref]
    file copy -force [file join $::root labs inv eflab__inv_1.mag] $d
    lassign [::eflab::test::run env EFLAB_MAG=[file join $d eflab__inv_1.mag] EFLAB_LAB=[file join $::root labs inv] \
        EFLAB_OUT=[file join $d out] EFLAB_CHECKS=double_cuts,coc_length EFLAB_REFERENCE=0 \
        magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        [file join $::root grader grade.tcl] < /dev/null] rc out
    list $rc [regexp -line {^CHECK double_cuts PASS} $out] [regexp -line {^CHECK coc_length PASS} $out]
} -result {0 1 1}
test grader.fail.min-l/coc-length-fails {nfet at L = 0.15 where its CoC length is required: coc_length FAILS} -body {
    lassign [grade_copy minl min-l.patch coc_length] rc lines
    list $rc [status_of $lines coc_length] [string match "*sky130_fd_pr__nfet_01v8_lvt W=0.44 L=0.15, CoC length 0.440*" [detail_of $lines coc_length]]
} -result {1 FAIL 1}
cleanupTests
