source [file join [file dirname [file normalize [info script]]] lib.tcl]
# Planted faults of EFLAB specification §11.1/§11.2 caught by the grader's core gates.  Each test
# applies a patch of tests/faults/ (a deliberate test bug, or a limit-case input) to a copy of the
# inv lab's reference .mag, schematic or committed LEF in a scratch folder, runs the Magic grader
# (grader/grade.tcl) on it with EFLAB_CHECKS limited to the gate(s), and reads the CHECK lines.
# For the schematic-only faults (W/L tolerance, port swap) the .mag is the unchanged reference:
# drc_magic is run beside lvs to show that LVS alone fails (the KLayout deck reads the same GDS
# and is not rerun there).  Needs PDK_ROOT and PYTHON_EXE.

namespace eval ::faults {
    variable root $::eflab::test::root
    variable fdir [file join $::eflab::test::root tests faults]
    variable mag [file join $::eflab::test::root labs inv eflab__inv_1.mag]
    variable lab [file join $::eflab::test::root labs inv]
}

proc ::faults::need {v} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { error "environment variable $v is not set" }
    return $::env($v)
}
# Run the grader; returns a dict name -> {status detail} plus key _rc.
proc ::faults::grade {mag out args} {
    variable root
    set rcfile [file join [need PDK_ROOT] sky130A libs.tech magic sky130A.magicrc]
    need PYTHON_EXE
    lassign [::eflab::test::run env -u EFLAB_LAB -u EFLAB_REFERENCE -u EFLAB_LEF -u EFLAB_CHECKS -u EFLAB_RESULTS \
        EFLAB_MAG=$mag EFLAB_OUT=$out {*}$args \
        magic -dnull -noconsole -rcfile $rcfile [file join $root grader grade.tcl] < /dev/null] rc text
    set r [dict create _rc $rc]
    foreach line [split $text \n] {
        if {[regexp {^CHECK (\S+) (PASS|FAIL) \d+/\d+ ?(.*)$} $line -> n st d]} { dict set r $n [list $st $d] }
    }
    return $r
}
proc ::faults::st {r args} {
    lmap n $args { expr {[dict exists $r $n] ? "$n=[lindex [dict get $r $n] 0]" : "$n=missing"} }
}
proc ::faults::detail {r n} { expr {[dict exists $r $n] ? [lindex [dict get $r $n] 1] : ""} }

# Grade a patched copy of the inv .mag.
proc ::faults::mag_fault {name patch checks} {
    variable fdir; variable mag; variable lab
    set d [::eflab::test::scratch faults-core/$name]
    set m [::eflab::test::patched_copy $mag [file join $fdir $patch] $d]
    grade $m [file join $d out] EFLAB_LAB=$lab EFLAB_CHECKS=$checks
}
# Grade the reference .mag against a patched copy of the schematic (the copy's folder is the lab).
proc ::faults::sch_fault {name patch checks} {
    variable fdir; variable mag; variable lab
    set d [::eflab::test::scratch faults-core/$name]
    ::eflab::test::patched_copy [file join $lab eflab__inv_1.spice] [file join $fdir $patch] $d
    grade $mag [file join $d out] EFLAB_LAB=$d EFLAB_CHECKS=$checks
}

# --- fault.spacing-cut (§11.1): a spacing below its rule, caught by both DRC gates ----------------

test fault.spacing-cut/li1-0v165-fails-magic-and-klayout {li1 spacing 0.165 um (kit li.3 0.17 um): drc_magic and drc_klayout FAIL on li.3} -body {
    set r [::faults::mag_fault spacing-0v165 spacing-cut-li1-0v165.patch drc_magic,drc_klayout]
    list [::faults::st $r drc_magic drc_klayout] \
        [string match "*taptest: 1 rule(s)*(li.3)*array: 1 rule(s)*(li.3)*" [::faults::detail $r drc_magic]] \
        [string match "*taptest: * item(s) in 1 of 236 categories (li.3 *array: * item(s) in 1 of 236 categories (li.3 *" [::faults::detail $r drc_klayout]]
} -result {{drc_magic=FAIL drc_klayout=FAIL} 1 1}

test fault.spacing-cut/li1-0v170-kit-limit-passes {li1 spacing exactly 0.17 um (the kit's li.3): both kit DRC gates PASS} -body {
    ::faults::st [::faults::mag_fault spacing-0v170 spacing-li1-0v170.patch drc_magic,drc_klayout] drc_magic drc_klayout
} -result {drc_magic=PASS drc_klayout=PASS}

test fault.spacing-cut/li1-0v180-relaxed-only-passes-kit-drc {li1 spacing 0.18 um, under the relaxed 0.19 um but not the kit's 0.17 um: the kit DRC gates PASS (the relaxed-rule check is another gate)} -body {
    ::faults::st [::faults::mag_fault spacing-0v180 spacing-li1-0v180.patch drc_magic,drc_klayout] drc_magic drc_klayout
} -result {drc_magic=PASS drc_klayout=PASS}

# --- fault.only-contact-removed, fault.inner-node-cut (§11.1): caught by LVS ------------------

test fault.only-contact-removed/lvs-fails {the only polycont of input A removed: lvs FAILs on netgen's result} -body {
    set r [::faults::mag_fault only-contact-removed only-contact-removed.patch lvs]
    list [::faults::st $r lvs] [dict get $r _rc] [string match "'Final result: *" [::faults::detail $r lvs]]
} -result {lvs=FAIL 1 1}

test fault.inner-node-cut/lvs-fails {the li1 joining the two drains (Y) cut: lvs FAILs on netgen's result} -body {
    set r [::faults::mag_fault inner-node-cut inner-node-cut.patch lvs]
    list [::faults::st $r lvs] [dict get $r _rc] [string match "'Final result: *" [::faults::detail $r lvs]]
} -result {lvs=FAIL 1 1}

# --- fault.lef-pin-moved (§11.1): caught by the LEF check -------------------------------------

test fault.lef-pin-moved/lef-fails {the committed LEF's pin A RECT moved 0.46 um off its li1 pad: lef FAILs on pin A's geometry} -body {
    variable ::faults::fdir
    set d [::eflab::test::scratch faults-core/lef-pin-moved]
    set lef [::eflab::test::patched_copy [file join $::faults::root lib eflab__inv_1.lef] [file join $::faults::fdir lef-pin-moved.patch] $d]
    set r [::faults::grade $::faults::mag [file join $d out] EFLAB_LAB=$::faults::lab EFLAB_REFERENCE=1 EFLAB_LEF=$lef EFLAB_CHECKS=lef]
    list [::faults::st $r lef] [string match "*committed: PIN A RECT 0.585 2.105 1.13 2.565 on li1 is off the layout's li1 of net A*" [::faults::detail $r lef]]
} -result {lef=FAIL 1}

test fault.lef-pin-moved/unpatched-copy-passes {the same run on an unpatched copy of the committed LEF passes (control)} -body {
    set d [::eflab::test::scratch faults-core/lef-pin-moved-control]
    file copy [file join $::faults::root lib eflab__inv_1.lef] [file join $d eflab__inv_1.lef]
    set r [::faults::grade $::faults::mag [file join $d out] EFLAB_LAB=$::faults::lab EFLAB_REFERENCE=1 \
        EFLAB_LEF=[file join $d eflab__inv_1.lef] EFLAB_CHECKS=lef]
    ::faults::st $r lef
} -result lef=PASS

# --- fault.lvs-wl-tolerance (§11.2): W or L just past the setup's 1 % tolerance, LVS alone ------

foreach {tag what} {w+1v01 "W +1.01 %" w-1v01 "W -1.01 %" l+1v01 "L +1.01 %" l-1v01 "L -1.01 %"} {
    test fault.lvs-wl-tolerance/nfet-$tag-lvs-fails "schematic nfet $what: lvs FAILs on the property error, drc_magic passes" -body {
        set r [::faults::sch_fault wl-$tag lvs-nfet-$tag.patch lvs,drc_magic]
        list [::faults::st $r lvs drc_magic] [string match "*property errors were found*" [::faults::detail $r lvs]]
    } -result {{lvs=FAIL drc_magic=PASS} 1}
}
foreach {tag what} {w+0v99 "W +0.99 %" w-0v99 "W -0.99 %" l+0v99 "L +0.99 %" l-0v99 "L -0.99 %"} {
    test fault.lvs-wl-tolerance/nfet-$tag-lvs-passes "schematic nfet $what (inside the tolerance): lvs PASSes" -body {
        ::faults::st [::faults::sch_fault wl-$tag lvs-nfet-$tag.patch lvs] lvs
    } -result lvs=PASS
}

# --- fault.lvs-port-swap (§11.2): ports swapped in the schematic's .subckt line, LVS alone -----

test fault.lvs-port-swap/lvs-fails-on-port-order {A and Y swapped in the schematic's .subckt line: netgen matches, lvs FAILs on the port order; drc_magic passes} -body {
    set r [::faults::sch_fault port-swap lvs-port-swap.patch lvs,drc_magic]
    set d [::faults::detail $r lvs]
    list [::faults::st $r lvs drc_magic] [string match "port order differs: extracted '.subckt eflab__inv_1 A Y *', schematic '.subckt eflab__inv_1 Y A *'; netgen: circuits match uniquely*" $d]
} -result {{lvs=FAIL drc_magic=PASS} 1}

cleanupTests
