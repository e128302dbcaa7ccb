#!/usr/bin/env tclsh
# Write each lab cell's datasheet (labs/<lab>/datasheet.md) from the committed views: the LEF
# (size, pins), the hand-written schematic (devices), the CoC report and the Liberty files in lib/.
#   tclsh scripts/datasheet.tcl ?-check? ?-lib DIR -out DIR? ?CELL ...?
# With -check, compares each regenerated datasheet with the committed one and exits 1 on a
# difference; exits 1 too when a view is missing or a figure cannot be read.
# With -lib DIR -out DIR (make char: DIR = build/char/lib and build/char/datasheets), the Liberty
# figures are read from DIR's eflab_*.lib files instead of lib/ and each datasheet is written to
# OUT/<lab folder>/datasheet.md: the regenerated twin that scripts/reports.tcl compares with the
# committed datasheet.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template cells.tcl]
source [file join $root bench coc coclib.tcl]
set check 0
set libdir [file join $root lib]
set outdir ""
set given {}
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv o]
    lappend given $o
    switch -- $o {
        -check { set check 1 }
        -lib { set argv [lassign $argv libdir] }
        -out { set argv [lassign $argv outdir] }
        default { puts "datasheet: unknown option $o"; exit 1 }
    }
}
if {("-lib" in $given) != ("-out" in $given) || ($check && "-out" in $given) || ("-out" in $given && $outdir eq "")} {
    puts "usage: datasheet.tcl ?-check? ?-lib DIR -out DIR? ?CELL ...? (-lib and -out together, not with -check)"; exit 1
}
set cells [expr {[llength $argv] ? $argv : [eflab::cells::names logic]}]
proc rd {f} { if {![file exists $f]} { error "missing $f" }; set h [open $f]; set s [read $h]; close $h; return $s }

# The body of the first group "KIND (NAME) {" at or after index START of S: {body endindex}.
proc group {s kind name {start 0}} {
    set re "(?:^|\\s)$kind\\s*\\(\\s*\"?$name\"?\\s*\\)\\s*\\x7b"
    if {![regexp -indices -start $start $re $s m]} { error "no group $kind ($name)" }
    set i [expr {[lindex $m 1] + 1}]; set depth 1; set n [string length $s]
    for {set j $i} {$j < $n && $depth > 0} {incr j} {
        set c [string index $s $j]
        if {$c eq "\x7b"} { incr depth } elseif {$c eq "\x7d"} { incr depth -1 }
    }
    if {$depth} { error "group $kind ($name) is not closed" }
    list [string range $s $i [expr {$j - 2}]] $j
}
proc attr {s name} {
    if {![regexp "(?:^|\\s)$name\\s*:\\s*\"?(\[^;\"\]+)\"?\\s*;" $s -> v]} { error "no attribute $name" }
    string trim $v
}
proc table {s kind} {
    if {![regexp "$kind\\s*\\(\\s*\\S+\\s*\\)\\s*\\x7b\\s*values\\s*\\((\[^;\]*)\\)\\s*;" $s -> v]} { error "no table $kind" }
    set rows {}
    foreach r [regexp -all -inline {"[^"]*"} $v] {
        set row {}
        foreach x [split [string trim $r {"}] ,] {
            set x [string trim $x]
            if {![string is double -strict $x]} { error "$kind: not a number '$x'" }
            lappend row $x
        }
        lappend rows $row
    }
    if {[llength $rows] != 5 || [llength [lindex $rows 0]] != 5} { error "$kind: not a 5 x 5 table" }
    return $rows
}
proc idx {s which} {
    if {![regexp "$which\\s*\\(\"(\[^\"\]+)\"\\)" $s -> v]} { error "no $which" }
    lmap x [split $v ,] { string trim $x }
}
proc sig {x} { format %.3g $x }

proc datasheet {cell} {
    global root libdir
    set lab [eflab::cells::get $cell lab]
    set out "# Datasheet: `$cell`\n\n"
    append out "Written by `tclsh scripts/datasheet.tcl` from the committed views (lib/, reports/coc.tsv, the\n"
    append out "schematic); `tests/test_labs.tcl` regenerates it and compares. Do not edit by hand.\n\n"
    set fn [eflab::cells::get $cell function]
    append out "## Function\n\n| output | function of |\n|---|---|\n"
    foreach {o f} $fn { append out "| $o | `[string map {$ {}} $f]` ([join [eflab::cells::get $cell inputs] {, }]) |\n" }
    set lef [rd [file join $root lib $cell.lef]]
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $lef -> w h
    regexp {SITE\s+(\S+)\s*;} $lef -> site
    append out "\n## Footprint\n\n- Size: $w um x $h um ([expr {round($w/0.46)}] sites of SITE $site), area [format %.3f [expr {$w*$h}]] um2.\n"
    append out "- Pins: [join [regexp -all -inline -line {^\s*PIN\s+(\S+)} $lef] {}]" 
    set pins {}
    foreach {- p} [regexp -all -inline -line {^\s*PIN\s+(\S+)} $lef] { lappend pins $p }
    set out [string range $out 0 end-[string length "- Pins: [join [regexp -all -inline -line {^\s*PIN\s+(\S+)} $lef] {}]"]]
    append out "- Pins: [join $pins {, }]; signal pins on li1, rails on met1 (template/template.md).\n"
    append out "\n## Devices (hand-written schematic)\n\n| device | type | W (um) | L (um) |\n|---|---|---|---|\n"
    set sch [rd [file join $root [eflab::cells::get $cell schematic]]]
    foreach line [split $sch \n] {
        if {[regexp {^\s*(X\S+)\s.*\s(sky130_fd_pr__\S+)\s+w=(\S+)\s+l=(\S+)} $line -> n t wv lv]} {
            append out "| $n | $t | $wv | $lv |\n"
        }
    }
    append out "\nTypes, fingers and widths: the CoC bench's choice for the gate (reports/coc-choice.tsv; EFLAB\nspecification §5.6, §5.7; tests/test_choice.tcl compares the schematic and the extracted layout with it).\nChannel lengths: the CoC lengths of reports/coc.tsv at 0.20 V, typical corner (column l_coc_drawn_um),\nnever below the type's minimum L; gate length is bounded by the kit's DRC alone (EFLAB specification\n§5.1, §2.2, §3.3).\n"
    # The CoC bench's plots beside reports/coc.md: CoC against L of each device type the cell uses,
    # and the ring frequency against L of the bench's transient check for this lab's gate.
    set types {}
    foreach line [split $sch \n] { if {[regexp {\s(sky130_fd_pr__\S+)\s+w=} $line -> t]} { lappend types $t } }
    set links {}
    foreach t [lsort -unique $types] {
        set f [file join reports coc-cocl-[coc::code $t].svg]
        if {![file exists [file join $root $f]]} { error "no CoC plot $f for $t (run make coc and make coc-update)" }
        lappend links "\[$t\](../../$f)"
    }
    append out "\nCoC against L at 0.20 V, typical corner, one curve per width (reports/coc.md, EFLAB specification §5.2):\n[join $links {, }].\n"
    set rl {}
    foreach f [lsort [glob -nocomplain -directory [file join $root reports] coc-ring-[file tail $lab]-*.svg]] {
        lappend rl "\[[file tail $f]\](../../reports/[file tail $f])"
    }
    if {[llength $rl]} {
        append out "Transient check of the CoC bench for this gate (29-stage ring at 0.20 V typical, the bench's device\npair and finger widths; reports/coc.md, §5.5): ring frequency against L, [join $rl {, }].\n"
    }
    append out "\n## Timing and power (NLDM, Liberty files in lib/)\n\n"
    append out "Table point: input slew index 3, output load index 3 (of 5 x 5). Delays 50 %-50 %, transitions 20 %-80 %.\n\n"
    append out "| corner | slew idx 3 | load idx 3 | cell_rise | cell_fall | rise_transition | fall_transition | pin cap | leakage (mean; per state) | max_transition | max_capacitance |\n"
    append out "|---|---|---|---|---|---|---|---|---|---|---|\n"
    set libs [lsort [glob -nocomplain [file join $libdir eflab_*.lib]]]
    if {![llength $libs]} { error "no Liberty file in $libdir" }
    foreach lf $libs {
        set s [rd $lf]
        set tu [attr $s time_unit]; set cu [lindex [regexp -inline {capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)} $s] 1]
        set lu [attr $s leakage_power_unit]
        set corner [string map {eflab_ {}} [file rootname [file tail $lf]]]
        lassign [group $s cell $cell] c
        set sl [lindex [idx $s index_1] 2]; set ld [lindex [idx $s index_2] 2]
        set leaks {}
        foreach {- when v} [regexp -all -inline {leakage_power\s*\(\s*\)\s*\x7b\s*when\s*:\s*"([^"]+)"\s*;\s*value\s*:\s*(\S+)\s*;} $c] { lappend leaks "$when [sig $v]" }
        set inpin [lindex [eflab::cells::get $cell inputs] 0]
        lassign [group $c pin $inpin] pa
        set outpin [lindex [eflab::cells::get $cell outputs] 0]
        lassign [group $c pin $outpin] py
        set vals {}
        foreach k {cell_rise cell_fall rise_transition fall_transition} { lappend vals "[sig [lindex [table $py $k] 2 2]] [string trimleft $tu 1]" }
        append out "| $corner | $sl [string trimleft $tu 1] | $ld $cu | [join $vals { | }] | [sig [attr $pa capacitance]] $cu | [sig [attr $c cell_leakage_power]] ([join $leaks {; }]) [string trimleft $lu 1] | [attr $pa max_transition] [string trimleft $tu 1] | [attr $py max_capacitance] $cu |\n"
    }
    append out "\nLiberty files exist so far for: [join [lmap f $libs {string map {eflab_ {}} [file rootname [file tail $f]]}] {, }]. The other supplies and\ncorners of EFLAB specification §8.7 are on the unmet list.\n"
    append out "\n## Comparison with the kit\n\nsky130_fd_sc_hd's counterpart, extracted with the same extractor and bench: reports/compare.md.\n"
    return $out
}

set rc 0
foreach c $cells {
    set f [file join $root [eflab::cells::get $c lab] datasheet.md]
    if {$outdir ne ""} { set f [file join $outdir [file tail [eflab::cells::get $c lab]] datasheet.md] }
    if {[catch {datasheet $c} ds]} { puts "datasheet $c: $ds"; set rc 1; continue }
    if {$check} {
        if {![file exists $f]} { puts "datasheet $c: $f missing"; set rc 1; continue }
        if {[rd $f] ne $ds} { puts "datasheet $c: $f differs from the regenerated datasheet"; set rc 1; continue }
        puts "datasheet $c: $f equals the regenerated one"
    } else {
        file mkdir [file dirname $f]
        set h [open $f w]; puts -nonewline $h $ds; close $h
        puts "datasheet $c: wrote $f"
    }
}
exit $rc
