# EFLAB grader checks of the cell's behaviour and characterisation:
#   function       (15, logic)  EFLAB specification, §8.4: bench/func/func.tcl on the RC-extracted
#                               netlist, typical and slow corners, 0.20/0.40/0.60 V, every input
#                               vector, a fan-out of 4 copies of the cell on each output, against
#                               the lab's Verilog model; swing within 10 % of VDD of each rail.
#   liberty        (10, all)    §8.5/§8.7: the Liberty files (tt_025C_0v20, ss_n40C_0v20) of the
#                               cell regenerated into the run folder by bench/char/char.tcl,
#                               read by OpenSTA with no warning, holding the tables of §8.7; for a
#                               reference cell every committed figure (lib/, or $EFLAB_LIBERTY_DIR)
#                               within 1 % or 0.5 ps of the regenerated one.
#   verilog_delays (5, logic)   §8.5: the lab's Verilog model's specify block equals the one
#                               bench/char/lib2v.tcl generates from the committed typical Liberty
#                               file, and Icarus (-gspecify) shows those delays.
#   resim          (10, logic)  §8.5: bench/resim/resim.py (shares no code with the
#                               characteriser) re-simulates arc 1 at slew index 3, load index 3 in
#                               both Liberty files (the committed ones for a reference cell, else
#                               the regenerated ones): within 5 % or 2 ps of each table entry.
# Each check runs its bench as a separate process (tclsh or python) and reads the bench's last
# line "<bench>: PASS|FAIL ..."; a bench that cannot run, times out or prints no verdict is a FAIL.
namespace eval eflab::charcheck {
    variable corners {tt_025C_0v20 ss_n40C_0v20}
    variable timeout_char_s 2400
    variable timeout_s 1200
    variable regen [dict create]   ;# out dir -> {ok detail libdir}
}

proc eflab::charcheck::committed_dir {ctx} {
    set d [eflab::grade::env EFLAB_LIBERTY_DIR ""]
    if {$d eq ""} { set d [file join [dict get $ctx root] lib] }
    return [file normalize $d]
}

# Run a bench; its verdict is the last line "NAME: PASS|FAIL detail".  Returns {PASS|FAIL detail}.
proc eflab::charcheck::bench {name log secs args} {
    lassign [eflab::grade::run_timed $log $secs {*}$args] rc out
    if {$rc == 124} { return [list FAIL "$name timed out after $secs s (log $log)"] }
    set last ""
    foreach line [split $out \n] {
        # Tcl's exec adds this line to the output of a child that exits non-zero
        if {[string trim $line] eq "child process exited abnormally"} continue
        if {[string trim $line] ne ""} { set last [string trim $line] }
    }
    if {[regexp "^[string map {. \\.} $name]: (PASS|FAIL) (.*)\$" $last -> v d]} {
        if {$v eq "PASS" && $rc != 0} { return [list FAIL "$name said PASS but exited with status $rc (log $log)"] }
        if {$v eq "FAIL" && $rc == 0} { return [list FAIL "$name said FAIL but exited with status 0: $d"] }
        return [list $v $d]
    }
    return [list FAIL "$name printed no verdict (exit status $rc; log $log): [string range $last 0 200]"]
}

proc eflab::charcheck::tclsh {} {
    set t [auto_execok tclsh]
    if {$t eq ""} { error "tool tclsh not found on PATH" }
    return [lindex $t 0]
}

proc eflab::charcheck::python {} {
    set p [eflab::grade::env PYTHON_EXE ""]
    if {$p eq ""} {
        set p [lindex [auto_execok python3] 0]
        if {$p eq ""} { error "neither PYTHON_EXE nor python3 is available" }
    }
    return $p
}

# The reference basis cell's RC-extracted netlist (bench/char/views.tcl in its own Magic).
proc eflab::charcheck::basis_netlist {ctx dir} {
    set root [dict get $ctx root]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file exists $rc]} { error "missing magicrc $rc" }
    file mkdir $dir
    set log [file join $dir views.log]
    lassign [eflab::grade::run_timed $log 300 env EFLAB_CHAR_VIEWS=$dir EFLAB_CHAR_CELLS=eflab__inv_1 \
        magic -dnull -noconsole -rcfile $rc [file join $root bench char views.tcl] < /dev/null] code out
    set f [file join $dir eflab__inv_1 rc.spice]
    if {$code != 0 || ![file exists $f]} { error "the basis cell's views could not be built (log $log)" }
    return $f
}

# Regenerate the cell's Liberty files into OUT/char (once per grader run).  Returns
# {PASS|FAIL detail libdir}.
proc eflab::charcheck::regenerate {ctx} {
    variable regen
    variable corners
    variable timeout_char_s
    set out [dict get $ctx out]
    if {[dict exists $regen $out]} { return [dict get $regen $out] }
    set cell [dict get $ctx cell]
    set root [dict get $ctx root]
    set dir [file join $out char]
    file delete -force $dir
    file mkdir $dir
    set libdir [file join $dir lib]
    # The index values come from the reference basis cell for every kind (a tap or fill cell's
    # library carries the same templates as the committed one).
    set args [list -out [file join $dir run] -libdir $libdir -corners $corners \
        -basis [basis_netlist $ctx [file join $dir basis]]]
    if {[dict get $ctx kind] eq "logic"} {
        lappend args -cell $cell [eflab::grade::rc_netlist $ctx] [dict get $ctx mag]
    } else {
        lappend args -physical $cell [dict get $ctx mag]
    }
    set log [file join $dir char.log]
    lassign [eflab::grade::run_timed $log $timeout_char_s [tclsh] [file join $root bench char char.tcl] {*}$args] rc txt
    if {$rc == 124} {
        set r [list FAIL "characterisation timed out after $timeout_char_s s (log $log)" $libdir]
    } elseif {$rc != 0} {
        regsub {\nchild process exited abnormally$} [string trim $txt] "" txt
        set r [list FAIL "characterisation failed: [string range [lindex [split [string trim $txt] \n] end] 0 400] (log $log)" $libdir]
    } else {
        set secs ""
        regexp {in ([0-9.]+) s} $txt -> secs
        set r [list PASS "regenerated in $secs s" $libdir]
    }
    dict set regen $out $r
    return $r
}

proc eflab::charcheck::liberty {ctx} {
    variable corners
    variable timeout_s
    set cell [dict get $ctx cell]
    set root [dict get $ctx root]
    lassign [regenerate $ctx] v d libdir
    if {$v ne "PASS"} { return [list FAIL $d] }
    set files {}
    foreach c $corners { lappend files [file join $libdir eflab_$c.lib] }
    set dir [file join [dict get $ctx out] char]
    file mkdir $dir
    set lc [file join $root bench char libcheck.tcl]
    lassign [bench libcheck [file join $dir sta.log] $timeout_s [tclsh] $lc sta {*}$files] v d2
    if {$v ne "PASS"} { return [list FAIL "regenerated Liberty: $d2"] }
    set parts [list $d "OpenSTA reads both with no warning"]
    foreach f $files {
        lassign [bench libcheck [file join $dir content.log] $timeout_s [tclsh] $lc content $f $cell] v d3
        if {$v ne "PASS"} { return [list FAIL "regenerated [file tail $f]: $d3"] }
    }
    lappend parts "tables of §8.7 present"
    if {[dict get $ctx reference]} {
        set cdir [committed_dir $ctx]
        set cfiles {}
        foreach c $corners { lappend cfiles [file join $cdir eflab_$c.lib] }
        lassign [bench libcheck [file join $dir sta_committed.log] $timeout_s [tclsh] $lc sta {*}$cfiles] v d4
        if {$v ne "PASS"} { return [list FAIL "committed Liberty: $d4"] }
        foreach c $corners cf $cfiles f $files {
            lassign [bench libcheck [file join $dir compare_$c.log] $timeout_s [tclsh] $lc compare $cf $f $cell] v d5
            if {$v ne "PASS"} {
                set log [file join $dir compare_$c.log]
                set first [lindex [split [eflab::grade::readfile $log] \n] 0]
                return [list FAIL "$d5 (first difference: $first)"]
            }
            lappend parts "$c: $d5"
        }
    } else {
        lappend parts "not a reference cell: no comparison with lib/"
    }
    return [list PASS [join $parts "; "]]
}

proc eflab::charcheck::function {ctx} {
    variable timeout_s
    set cell [dict get $ctx cell]
    set lab [dict get $ctx lab]
    if {$lab eq ""} { return [list FAIL "no lab folder: no Verilog model to compare with"] }
    set model [file normalize [file join $lab $cell.v]]
    set dir [file join [dict get $ctx out] func]
    bench func [file join [dict get $ctx out] func.log] $timeout_s [tclsh] \
        [file join [dict get $ctx root] bench func func.tcl] -cell $cell -netlist [eflab::grade::rc_netlist $ctx] \
        -model $model -out $dir
}

proc eflab::charcheck::verilog_delays {ctx} {
    variable timeout_s
    set cell [dict get $ctx cell]
    set lab [dict get $ctx lab]
    if {$lab eq ""} { return [list FAIL "no lab folder: no Verilog model"] }
    set model [file normalize [file join $lab $cell.v]]
    set lib [file join [committed_dir $ctx] eflab_tt_025C_0v20.lib]
    bench lib2v [file join [dict get $ctx out] lib2v.log] $timeout_s [tclsh] \
        [file join [dict get $ctx root] bench char lib2v.tcl] check $lib $cell $model [file join [dict get $ctx out] lib2v]
}

proc eflab::charcheck::resim {ctx} {
    variable corners
    variable timeout_s
    set cell [dict get $ctx cell]
    if {[dict get $ctx reference]} {
        set dir [committed_dir $ctx]
        set which "committed"
    } else {
        lassign [regenerate $ctx] v d dir
        if {$v ne "PASS"} { return [list FAIL "no regenerated Liberty to compare with: $d"] }
        set which "regenerated"
    }
    set args {}
    foreach c $corners { lappend args --liberty [file join $dir eflab_$c.lib] }
    lassign [bench resim [file join [dict get $ctx out] resim.log] $timeout_s [python] \
        [file join [dict get $ctx root] bench resim resim.py] --cell $cell --mag [dict get $ctx mag] \
        --out [file join [dict get $ctx out] resim] {*}$args] v d
    list $v "against the $which Liberty files: $d"
}

eflab::grade::register function 15 eflab::charcheck::function {logic}
eflab::grade::register liberty 10 eflab::charcheck::liberty
eflab::grade::register verilog_delays 5 eflab::charcheck::verilog_delays {logic}
eflab::grade::register resim 10 eflab::charcheck::resim {logic}
