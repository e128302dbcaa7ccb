#!/usr/bin/env tclsh
# Writes the Liberty cases of tests/test_ranges.tcl (EFLAB specification, §8.7 ranges) from
# base.lib, each with one edit.  base.lib is a copy of bench/char/char.tcl's
# eflab_tt_025C_0v20.lib (branch i7-ranges, slew index 1.8 .. 28 us, the largest output transition
# 65.1302 us in fall_transition, rise_transition up to 20.592 us) with a first comment line added.
# Run by hand after changing base.lib: tclsh tests/cases/ranges/make-cases.tcl
# Each case is committed; the test reads the committed files.
set here [file dirname [file normalize [info script]]]
set h [open [file join $here base.lib]]; set base [read $h]; close $h

# One edit: replace the single match of the regexp FROM (after the regexp AFTER, when given) by TO.
proc edit {text from to {after ""}} {
    set start 0
    if {$after ne ""} {
        if {![regexp -indices -- $after $text m]} { error "no '$after'" }
        set start [lindex $m 1]
    }
    if {![regexp -indices -start $start -- $from $text m]} { error "no '$from' after '$after'" }
    lassign $m a b
    return "[string range $text 0 [expr {$a-1}]]$to[string range $text [expr {$b+1}] end]"
}
proc put {name text comment} {
    global here
    set h [open [file join $here $name] w]
    puts -nonewline $h "/* tests/cases/ranges/$name: $comment (tests/cases/ranges/make-cases.tcl) */\n$text"
    close $h
}
# The top slew of one template (or both).
proc top {text tpl v} {
    edit $text {, 28"\) ;} ", $v\") ;" "$tpl \\("
}

put delay-below-zero.lib [edit $base {"3.5091,} {"-0.001,} {cell_rise \(eflab_delay_5x5\)}] \
    "cell_rise at slew index 5, load index 1 set to -0.001 (just below zero): must fail"
put delay-at-zero.lib [edit $base {"3.5091,} {"0,} {cell_rise \(eflab_delay_5x5\)}] \
    "cell_rise at slew index 5, load index 1 set to 0 (at the limit): passes"
put one-table-negative.lib [edit $base {10.5106,} {-0.001,} {fall_transition \(eflab_delay_5x5\)}] \
    "fall_transition (the last of four tables) at slew index 1, load index 2 set to -0.001, every other table positive: must fail"
# a second logic cell, a copy of the inverter, whose cell_fall alone holds a negative entry
regexp -indices {\n    cell \(eflab__inv_1\) \{.*?\n    \}\n} $base m
set cell [string range $base [lindex $m 0] [lindex $m 1]]
set cell2 [string map {"cell (eflab__inv_1)" "cell (eflab__inv_1_copy)"} $cell]
set cell2 [edit $cell2 {"6.63113,} {"-0.001,} {cell_fall \(eflab_delay_5x5\)}]
put second-cell-negative.lib "[string range $base 0 [lindex $m 1]][string trimleft $cell2 \n][string range $base [expr {[lindex $m 1]+1}] end]" \
    "a second cell (a renamed copy of the inverter) whose cell_fall at slew 1, load 1 is -0.001, the first cell unchanged: must fail"
# top slew against the largest transition 65.1302 (fall_transition)
set b2 [top [top $base lu_table_template 130.3256] power_lut_template 130.3256]
put slew-over-2x-fall.lib $b2 "top slew of both templates 130.3256 = 2.001 x the largest transition 65.1302 (fall_transition): must fail"
put slew-at-2x-fall.lib [top [top $base lu_table_template 130.2604] power_lut_template 130.2604] \
    "top slew of both templates 130.2604 = 2 x the largest transition 65.1302 (fall_transition): passes"
put slew-below-2x-fall.lib [top [top $base lu_table_template 130.195] power_lut_template 130.195] \
    "top slew of both templates 130.195 = 1.999 x the largest transition 65.1302 (fall_transition): passes"
# the largest transition in rise_transition instead: 70 at slew index 5, load index 5
set r [edit $base {20.592"} {70"} {rise_transition \(eflab_delay_5x5\)}]
put slew-over-2x-rise.lib [top [top $r lu_table_template 140.07] power_lut_template 140.07] \
    "rise_transition at slew 5, load 5 set to 70 (the file's largest), top slew 140.07 = 2.001 x 70: must fail"
put slew-at-2x-rise.lib [top [top $r lu_table_template 140] power_lut_template 140] \
    "rise_transition at slew 5, load 5 set to 70 (the file's largest), top slew 140 = 2 x 70: passes"
put power-template-over-2x.lib [top $base power_lut_template 130.3256] \
    "the power template's top slew 130.3256 = 2.001 x 65.1302, the delay template's unchanged: must fail"
put table-index-over-2x.lib [edit $base {cell_fall \(eflab_delay_5x5\) \{\n} "cell_fall (eflab_delay_5x5) \{\n                    index_1 (\"1.8, 3.6, 7.1, 14, 130.3256\") ;\n"] \
    "cell_fall carries its own index_1 with a top slew 130.3256 = 2.001 x 65.1302: must fail"
put garbled-entry.lib [edit $base {"3.5091,} {"3.5O91,} {cell_rise \(eflab_delay_5x5\)}] \
    "a letter O for a zero in a cell_rise entry: must fail as unreadable"
regexp -indices {cell_rise \(eflab_delay_5x5\) \{\n[^\n]*\n} $base m
put truncated.lib [string range $base 0 [lindex $m 1]] "cut after the first row of cell_rise: must fail as unreadable"
put no-slew-index.lib [edit [edit $base {\n        index_1 \([^)]*\) ;} ""] {\n        index_1 \([^)]*\) ;} ""] \
    "both templates without index_1: must fail (no slew index to judge)"
regexp -indices {\n    cell \(eflab__inv_1\) \{.*?\n    \}\n} $base m
put no-timing.lib "[string range $base 0 [lindex $m 0]][string range $base [expr {[lindex $m 1]+1}] end]" \
    "the inverter removed, only tap and fill remain: must fail (no delay or transition table to judge)"
puts "make-cases.tcl: wrote the cases in $here"
