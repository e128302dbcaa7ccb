source [file join [file dirname [file normalize [info script]]] lib.tcl]
# The lab cells against the CoC bench's choice (EFLAB specification §5.6, §5.7; issue: the
# inverter re-sized by the bench).  reports/coc-choice.tsv names, per lab gate, the n-type and
# the p-type, their finger count, finger width and CoC length; the hand-written schematic and the
# devices Magic extracts from the reference layout (the grader's LVS netlist, written by
# `make grade-all`) must hold exactly those devices.  A difference is reported with the file's
# name.
set root $::eflab::test::root
source [file join $root bench coc coclib.tcl]

# Devices of the bench's choice for GATE: a sorted list of {type w l}, one per finger.
proc choice_devices {gate {file ""}} {
    if {$file eq ""} { set file [file join $::root reports coc-choice.tsv] }
    set row {}
    foreach r [::coc::read_rows $file {gate n_type n_nf n_w_um n_l_um p_type p_nf p_w_um p_l_um}] {
        if {[dict get $r gate] eq $gate} { set row $r }
    }
    if {$row eq ""} { error "$file has no row for gate $gate" }
    set d {}
    foreach s {n p} {
        set nf [dict get $row ${s}_nf]
        if {![string is integer -strict $nf] || $nf < 1} { error "$file: gate $gate: ${s}_nf '$nf' is not a finger count" }
        for {set i 0} {$i < $nf} {incr i} {
            lappend d [list [dict get $row ${s}_type] [format %.4f [dict get $row ${s}_w_um]] [format %.4f [dict get $row ${s}_l_um]]]
        }
    }
    lsort $d
}
# Devices {type w l} of a netlist (schematic or ext2spice output; tests/lib.tcl reads it).
proc netlist_devices {file} { lsort [lmap d [::eflab::test::netlist_devices $file] {lrange $d 1 end}] }
# "" when FILE's devices equal the choice of GATE, else a message naming FILE.
proc choice_mismatch {gate file {choicefile ""}} {
    set want [choice_devices $gate $choicefile]
    set got [netlist_devices $file]
    if {$got eq $want} { return "" }
    return "[file tail $file]: devices {$got} differ from the CoC bench's choice for $gate {$want}"
}

foreach {gate cell} [::eflab::test::spec 6.1.labs] {
    set lab [file join $root labs $gate]
    if {![file isdirectory $lab]} continue
    test lab.$gate/schematic-equals-bench-choice "the hand-written schematic of $cell holds the CoC bench's choice for $gate (types, fingers, W, L)" -body {
        choice_mismatch $gate [file join $lab $cell.spice]
    } -result {}
    test lab.$gate/drawn-devices-equal-bench-choice "the devices Magic extracts from the reference $cell.mag are the CoC bench's choice for $gate" -body {
        choice_mismatch $gate [file join $::eflab::test::build grade $cell lvs.spice]
    } -result {}
}

# Bad input: each must be reported, naming the file.
test lab.inv/schematic-off-choice-fails {a schematic whose pfet W differs from the choice (0.42 for 0.60) is reported with its name} -body {
    string match "eflab__inv_1-pfet-w0v42.spice: devices * differ from the CoC bench's choice for inv *" \
        [choice_mismatch inv [file join $::eflab::test::cases choice eflab__inv_1-pfet-w0v42.spice]]
} -result 1
test lab.inv/schematic-off-choice-type-fails {a schematic with nfet_01v8 where the choice is nfet_01v8_lvt is reported} -body {
    string match "eflab__inv_1-nfet-01v8.spice: devices *" \
        [choice_mismatch inv [file join $::eflab::test::cases choice eflab__inv_1-nfet-01v8.spice]]
} -result 1
test lab.inv/schematic-off-choice-l-fails {a schematic whose nfet L is one grid step (5 nm) off the choice is reported} -body {
    string match "eflab__inv_1-nfet-l0v445.spice: devices *" \
        [choice_mismatch inv [file join $::eflab::test::cases choice eflab__inv_1-nfet-l0v445.spice]]
} -result 1
test lab.inv/schematic-extra-finger-fails {a schematic with a second nfet finger where the choice has one is reported} -body {
    string match "eflab__inv_1-two-nfet.spice: devices *" \
        [choice_mismatch inv [file join $::eflab::test::cases choice eflab__inv_1-two-nfet.spice]]
} -result 1
test lab.inv/choice-missing-fails {a choice table whose only row is another gate's is an error naming the file} -body {
    set d [::eflab::test::scratch choice-missing]
    set f [file join $d coc-choice.tsv]
    set s [::eflab::test::readfile [file join $root reports coc-choice.tsv]]
    regsub -line {^inv\t} $s "nand2\t" s
    ::eflab::test::writefile $f $s
    list [catch {choice_devices inv $f} m] [string match "*coc-choice.tsv has no row for gate inv" $m]
} -result {1 1}
test lab.inv/choice-file-missing-fails {a missing choice table is an error} -body {
    catch {choice_devices inv /nonexistent/coc-choice.tsv}
} -result 1
test lab.inv/netlist-missing-fails {a missing netlist (no grade run) is an error naming it} -body {
    list [catch {netlist_devices /nonexistent/lvs.spice} m] $m
} -result {1 {missing netlist /nonexistent/lvs.spice}}
test lab.inv/netlist-device-without-wl-fails {a device line without w= or l= is an error, not a skipped device} -body {
    list [catch {netlist_devices [file join $::eflab::test::cases choice eflab__inv_1-no-l.spice]} m] [string match "*device line without w= and l=*" $m]
} -result {1 1}
cleanupTests
