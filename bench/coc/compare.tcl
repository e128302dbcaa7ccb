#!/usr/bin/env tclsh
# Compare two CoC tables (coc.tsv, EFLAB specification §5.2):
#
#   tclsh bench/coc/compare.tcl COMMITTED REGENERATED
#
# Every (type, w_um, vdd_v, corner) row of COMMITTED must be present in REGENERATED with the
# same l_coc_um (compared on the nm grid).  Rows only in REGENERATED are allowed.  Exits 0 and
# prints "compare: N rows agree" when they do; exits 1 naming the row otherwise, and also on a
# missing or unreadable file, a missing column, an unparsed line, a repeated row or a table
# without rows.
source [file join [file dirname [file normalize [info script]]] coclib.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh bench/coc/compare.tcl COMMITTED REGENERATED"
    exit 1
}
lassign $argv committed regenerated
if {[catch {coc::compare $committed $regenerated} probs]} {
    puts stderr "compare: FAIL: $probs"
    exit 1
}
if {[llength $probs]} {
    foreach p $probs { puts stderr "compare: FAIL: $p" }
    exit 1
}
puts "compare: [dict size [coc::read_table $committed]] rows of $committed agree with $regenerated"
exit 0
