# EFLAB grader: shared procs (sourced in Magic and in tclsh).
namespace eval eflab::grade {
    variable checks {}     ;# list of {name points proc kinds}
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit sky130A   ;# the only kit (EFLAB specification §2.1)
}

# Register a check: NAME is printed in the CHECK line, POINTS its weight, PROC is called with the
# context dict and returns {PASS|FAIL detail}.  Registration order is the print order.
# KINDS: the cell kinds (template/cells.tcl: logic, tap, fill) the check applies to, or * for all;
# a check is not run for a cell of another kind (grader/README.md lists which check runs where).
proc eflab::grade::register {name points proc {kinds *}} {
    variable checks
    lappend checks [list $name $points $proc $kinds]
}

# The kind of the graded cell: ctx key "kind" when set, else the cell's entry in
# template/cells.tcl; a cell that is not listed there is graded as "logic" (every check).
proc eflab::grade::kind {ctx} {
    if {[dict exists $ctx kind] && [dict get $ctx kind] ne ""} { return [dict get $ctx kind] }
    set cell [dict get $ctx cell]
    if {[namespace exists ::eflab::cells] && [eflab::cells::of_mag $cell.mag] ne ""} {
        return [eflab::cells::get $cell kind]
    }
    return logic
}

# Run an external command under coreutils timeout (SECS seconds); return {exitcode output}.
# Exit code 124 is a time-out.  Never throws.
proc eflab::grade::run_timed {log secs args} {
    if {[auto_execok timeout] eq ""} { return [list 127 "tool timeout not found on PATH"] }
    eflab::grade::run $log timeout $secs {*}$args
}

# Need an environment variable; error naming it otherwise.
proc eflab::grade::env {name {default __none__}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    if {$default ne "__none__"} { return $default }
    error "environment variable $name is not set"
}

# Need a tool on PATH.
proc eflab::grade::tool {name} {
    set p [auto_execok $name]
    if {$p eq ""} { error "tool $name not found on PATH" }
    return [lindex $p 0]
}

# Run an external command with output to LOG; return {exitcode output}.  Never throws.
proc eflab::grade::run {log args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$log ne ""} { set h [open $log w]; puts $h $out; close $h }
    if {$rc == 0} { return [list 0 $out] }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
    return [list 127 $out]
}

proc eflab::grade::readfile {f} {
    if {![file exists $f]} { error "missing file $f" }
    set h [open $f]; set s [read $h]; close $h; return $s
}
proc eflab::grade::writefile {f s} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $s; close $h }

# Append a result line for the unmet list: ID <TAB> met|unmet <TAB> detail.
proc eflab::grade::result {id status detail} {
    if {$status ni {met unmet}} { error "bad result status $status" }
    set f [eflab::grade::env EFLAB_RESULTS ""]
    if {$f eq ""} return
    file mkdir [file dirname $f]
    set h [open $f a]
    puts $h "$id\t$status\t[string map {\t { } \n { }} $detail]"
    close $h
}

# Call one check proc; returns {PASS|FAIL detail} and never throws: an error or an answer other
# than PASS/FAIL is a FAIL.
proc eflab::grade::call_check {proc ctx} {
    if {[catch {$proc $ctx} r]} {
        return [list FAIL "check could not run: [lindex [split $r \n] 0]"]
    }
    lassign $r status detail
    if {$status ni {PASS FAIL}} { return [list FAIL "check returned '$status': $detail"] }
    list $status $detail
}

# The RC netlist of the views (ctx key spice_rc); an error giving the reason when the views
# could not build it (ctx key rc_error, grader/views.tcl) or the file is missing.
proc eflab::grade::rc_netlist {ctx} {
    if {[dict exists $ctx rc_error]} { error "no RC netlist: [lindex [split [dict get $ctx rc_error] \n] 0]" }
    set f [dict get $ctx spice_rc]
    if {![file exists $f]} { error "missing RC netlist $f" }
    return $f
}

# Run every registered check selected by EFLAB_CHECKS (comma list or "all"); print
# CHECK lines and SCORE; return the number of failed checks.
proc eflab::grade::run_checks {ctx} {
    variable checks
    set sel [split [eflab::grade::env EFLAB_CHECKS all] ,]
    set got 0; set max 0; set nfail 0
    set kind [eflab::grade::kind $ctx]
    dict set ctx kind $kind
    set known {}
    foreach c $checks { lappend known [lindex $c 0] }
    foreach s $sel {
        if {$s ne "all" && $s ni $known} {
            puts "CHECK $s FAIL 0/1 no such check (known: [join $known {, }])"
            incr max; incr nfail
        }
    }
    foreach c $checks {
        lassign $c name pts proc kinds
        if {"all" ni $sel && $name ni $sel} continue
        if {$kinds ne "*" && $kind ni $kinds} {
            # Not part of this kind's grade; asked for by name, that is a selection error.
            if {"all" ni $sel} {
                puts "CHECK $name FAIL 0/1 does not apply to a cell of kind $kind (applies to: [join $kinds {, }])"
                incr max; incr nfail
            }
            continue
        }
        incr max $pts
        lassign [eflab::grade::call_check $proc $ctx] status detail
        set p [expr {$status eq "PASS" ? $pts : 0}]
        incr got $p
        if {$status ne "PASS"} { incr nfail }
        puts "CHECK $name $status $p/$pts [string map {\n { }} $detail]"
        flush stdout
    }
    if {$max == 0} {
        puts "CHECK none FAIL 0/1 no check was selected or registered"
        incr max; incr nfail
    }
    puts "SCORE $got/$max"
    return $nfail
}
