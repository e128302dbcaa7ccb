source [file join [file dirname [file normalize [info script]]] lib.tcl]
# Labs (EFLAB specification §1.2): each lab ships a hand-placed reference .mag, a deliberately
# incomplete starting .mag, a hand-written schematic, instructions and a datasheet, and its
# starting .mag is graded without a crash and scores below full (§10.2).
set root $::eflab::test::root
source [file join $root template cells.tcl]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Devices {name type w l} of a hand-written schematic (tests/lib.tcl).
proc schematic_devices {file} { ::eflab::test::netlist_devices $file }
# Devices {name type w l} of the table under "## Devices" in a lab README.
proc readme_devices {file} {
    set r {}; set in 0
    foreach line [split [::eflab::test::readfile $file] \n] {
        if {[regexp {^## } $line]} { set in [expr {[string trim $line] eq "## Devices"}] }
        if {$in && [regexp {^\|\s*(X\S+)\s*\|\s*(\S+)\s*\|\s*(\S+)\s*\|\s*(\S+)\s*\|\s*$} $line -> n t w l]} {
            lappend r [list $n $t [format %.4f $w] [format %.4f $l]]
        }
    }
    lsort $r
}

foreach c [eflab::cells::names logic] {
    set lab [eflab::cells::get $c lab]
    set labname [file tail $lab]
    test lab.$labname/parts-present "lab $labname holds reference, starting .mag, schematic, model, instructions, datasheet" -body {
        set missing {}
        foreach f [list [eflab::cells::get $c mag] [eflab::cells::get $c start] [eflab::cells::get $c schematic] \
                       [eflab::cells::get $c verilog] [file join $lab README.md] [file join $lab datasheet.md]] {
            if {![file exists [file join $root $f]]} { lappend missing $f }
        }
        set missing
    } -result {}
    test lab.$labname/schematic-hand-written "the schematic is not an extracted netlist and names the cell's subcircuit" -body {
        set s [::eflab::test::readfile [file join $root [eflab::cells::get $c schematic]]]
        list [regexp {NGSPICE file created from|\.ext - technology} $s] [regexp -line "^\\.subckt $c " $s] [regexp -nocase {written by hand} $s]
    } -result {0 1 1}
    test lab.$labname/readme-devices-equal-schematic "the device table of the lab's README equals the hand-written schematic's devices (type, W, L)" -body {
        set sch [schematic_devices [file join $root [eflab::cells::get $c schematic]]]
        set doc [readme_devices [file join $root $lab README.md]]
        list [expr {[llength $sch] > 0}] [expr {$doc eq $sch ? "equal" : "[file join $lab README.md]: README $doc, schematic $sch"}]
    } -result {1 equal}
    test lab.$labname/start-is-incomplete "the starting .mag holds fewer shapes than the reference and no signal pin" -body {
        set r [::eflab::test::readfile [file join $root [eflab::cells::get $c mag]]]
        set s [::eflab::test::readfile [file join $root [eflab::cells::get $c start]]]
        set sig 0
        foreach p [concat [eflab::cells::get $c inputs] [eflab::cells::get $c outputs]] {
            if {[regexp -line "^flabel \\S+ .* $p\$" $s]} { incr sig }
        }
        list [expr {[regexp -all -line {^rect } $s] < [regexp -all -line {^rect } $r]}] $sig
    } -result {1 0}
    test lab.$labname/start-graded-below-full "the starting .mag is graded by every check without a crash, exits 1 and scores below full" -body {
        set d [::eflab::test::scratch labs/start-$c]
        lassign [::eflab::test::run env EFLAB_MAG=[file join $root [eflab::cells::get $c start]] \
            EFLAB_LAB=[file join $root $lab] EFLAB_OUT=[file join $d out] EFLAB_REFERENCE=0 \
            magic -dnull -noconsole -rcfile $::magicrc [file join $root grader grade.tcl] < /dev/null] rc out
        set ok [regexp -line {^SCORE (\d+)/(\d+)$} $out -> got max]
        list $rc $ok [expr {$ok && $got < $max}] [expr {[regexp -all -line {^CHECK \S+ FAIL} $out] > 0}]
    } -result {1 1 1 1}
}
test lab.inv/readme-devices-differ-fails {a README whose device table says pfet W 0.42 where the schematic has 0.60 is reported with the file's name} -body {
    set d [::eflab::test::scratch labs/readme-differs]
    set f [file join $d README.md]
    set s [::eflab::test::readfile [file join $root labs inv README.md]]
    if {![regsub -line {^(\| XMP \| sky130_fd_pr__pfet_01v8 \| )0\.60( \|)} $s {\10.42\2} s]} { error "README device row not found" }
    ::eflab::test::writefile $f $s
    set sch [schematic_devices [file join $root labs inv eflab__inv_1.spice]]
    set doc [readme_devices $f]
    expr {$doc eq $sch ? "equal" : "[file tail $f]: README $doc, schematic $sch"}
} -result {README.md: README {XMN sky130_fd_pr__nfet_01v8_lvt 0.4400 0.4400} {XMP sky130_fd_pr__pfet_01v8 0.4200 0.1500}, schematic {XMN sky130_fd_pr__nfet_01v8_lvt 0.4400 0.4400} {XMP sky130_fd_pr__pfet_01v8 0.6000 0.1500}}
test lab.inv/readme-devices-missing-table-fails {a README without the device table gives no devices, which the equality test reports} -body {
    set d [::eflab::test::scratch labs/readme-notable]
    set f [file join $d README.md]
    ::eflab::test::writefile $f "# Lab inv\n\n## Goal\nno table\n"
    readme_devices $f
} -result {}
test lab.inv/datasheet-equal-regenerated {every lab datasheet equals the one regenerated from the committed views} -body {
    lassign [::eflab::test::run tclsh [file join $root scripts datasheet.tcl] -check] rc out
    set rc
} -result 0
test lab.inv/datasheet-check-fails-on-changed-copy {the datasheet check fails when a Liberty figure it quotes changes} -body {
    set d [::eflab::test::scratch labs/datasheet-copy]
    foreach sub {template lib labs reports scripts bench} { file copy [file join $root $sub] [file join $d $sub] }
    set lf [file join $d lib eflab_tt_025C_0v20.lib]
    set s [::eflab::test::readfile $lf]
    regsub {(pin \(A\) \{\s*direction : input ;\s*capacitance : )([0-9.]+)} $s {\1 9.99} s
    ::eflab::test::writefile $lf $s
    lassign [::eflab::test::run tclsh [file join $d scripts datasheet.tcl] -check] rc out
    list $rc [string match "*differs*" $out]
} -result {1 1}
cleanupTests
