# EFLAB grader checks: relaxed rules (EFLAB specification §3.3) and double cuts (§3.4).
#   relaxed_rules  grader/relaxed_check.py on the 3x2 mirrored array GDS (cells abutted both
#                  ways, taps at the row ends), every rule of template/rules.tcl at its relaxed
#                  value.
#   double_cuts    grader/double_cut.py on the cell's own GDS.
# Both run under $PYTHON_EXE (klayout.db) with the table written to <out>/rules.tsv.  A missing
# $PYTHON_EXE, GDS, rule table or a checker output without its final RELAXED / DOUBLECUT line
# is a FAIL, never a pass.
namespace eval eflab::check {}

# Load template/rules.tcl if the grader has not; write the table for the python checkers.
proc eflab::check::rules_tsv {ctx} {
    if {![namespace exists ::eflab::rules] || [info commands ::eflab::rules::write_tsv] eq ""} {
        set root [expr {[dict exists $ctx root] ? [dict get $ctx root] : $::eflab::grade::root}]
        set f [file join $root template rules.tcl]
        if {![file exists $f]} { error "missing rule table $f" }
        uplevel #0 [list source $f]
    }
    set out [dict get $ctx out]
    file mkdir $out
    eflab::rules::write_tsv [file join $out rules.tsv]
}

# Run checker SCRIPT on GDS/TOP; return {status lines} where status is the final line's verdict
# (PASS/FAIL) or an error text; never throws for a tool problem.
proc eflab::check::run_py {ctx script tag gds top log} {
    set py [eflab::grade::env PYTHON_EXE ""]
    if {$py eq ""} { return [list "" "PYTHON_EXE is not set"] }
    if {![file executable $py]} { return [list "" "PYTHON_EXE $py is not executable"] }
    if {$gds eq "" || ![file exists $gds]} { return [list "" "missing GDS '$gds'"] }
    if {$top eq ""} { return [list "" "no top cell name"] }
    if {[catch {rules_tsv $ctx} tsv]} { return [list "" "rule table: [lindex [split $tsv \n] 0]"] }
    set root [expr {[dict exists $ctx root] ? [dict get $ctx root] : $::eflab::grade::root}]
    set scr [file join $root grader $script]
    if {![file exists $scr]} { return [list "" "missing checker $scr"] }
    lassign [eflab::grade::run $log $py $scr $tsv $gds $top] rc out
    # Tcl's exec appends "child process exited abnormally" when the exit status is not 0
    set lines [lsearch -all -inline -exact -not [split [string trim $out] \n] "child process exited abnormally"]
    set last [string trim [lindex $lines end]]
    if {[regexp "^$tag (PASS|FAIL) (\\d+)\$" $last -> verdict n]} {
        # the exit status must agree with the verdict line
        set want [expr {$verdict eq "PASS" ? 0 : 1}]
        if {$rc != $want} { return [list "" "$script exit status $rc disagrees with '$last'"] }
        return [list $verdict $lines]
    }
    return [list "" "$script gave no final $tag line (exit $rc): [string range $last 0 200]"]
}

proc eflab::check::relaxed_rules {ctx} {
    set gds [expr {[dict exists $ctx gds_array] ? [dict get $ctx gds_array] : ""}]
    set top [expr {[dict exists $ctx top_array] ? [dict get $ctx top_array] : ""}]
    set log [file join [dict get $ctx out] relaxed_check.log]
    lassign [run_py $ctx relaxed_check.py RELAXED $gds $top $log] verdict lines
    if {$verdict eq ""} { return [list FAIL "relaxed rules could not be checked: $lines"] }
    set nrule 0; set fails {}
    foreach l $lines {
        if {[regexp {^RULE (\S+) (PASS|FAIL) (\d+) (.*)$} $l -> name st n box]} {
            incr nrule
            if {$st eq "FAIL"} { lappend fails "$name ($n, first at $box)" }
        }
    }
    if {$nrule == 0} { return [list FAIL "relaxed rules: no RULE line in the checker output"] }
    if {$verdict eq "PASS" && [llength $fails] == 0} {
        return [list PASS "$nrule relaxed rules checked on [file tail $gds], no violation"]
    }
    if {$verdict eq "PASS"} { return [list FAIL "checker said PASS but listed failing rules: [join $fails {; }]"] }
    return [list FAIL "[llength $fails] of $nrule relaxed rules fail on [file tail $gds]: [join $fails {; }]"]
}

proc eflab::check::double_cuts {ctx} {
    set gds [expr {[dict exists $ctx gds] ? [dict get $ctx gds] : ""}]
    set top [expr {[dict exists $ctx cell] ? [dict get $ctx cell] : ""}]
    set log [file join [dict get $ctx out] double_cut.log]
    lassign [run_py $ctx double_cut.py DOUBLECUT $gds $top $log] verdict lines
    if {$verdict eq ""} { return [list FAIL "double cuts could not be checked: $lines"] }
    set nreg 0; set fails {}
    foreach l $lines {
        if {[regexp {^DOUBLECUT (\S+) (PASS|FAIL) (\S+) (\d+)/(\d+)$} $l -> kind st box n need]} {
            incr nreg
            if {$st eq "FAIL"} { lappend fails "$kind at $box has $n cut(s) where $need fit" }
        }
    }
    if {$verdict eq "PASS" && [llength $fails] == 0} {
        return [list PASS "$nreg contacted overlap(s), each with every cut that fits (up to two)"]
    }
    if {$verdict eq "PASS"} { return [list FAIL "checker said PASS but listed failing regions: [join $fails {; }]"] }
    return [list FAIL "[llength $fails] overlap(s) with a single cut where two fit: [join $fails {; }]"]
}

eflab::grade::register relaxed_rules 10 eflab::check::relaxed_rules
eflab::grade::register double_cuts 5 eflab::check::double_cuts
