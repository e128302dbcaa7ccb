# EFLAB grader checks drc_magic and drc_klayout (EFLAB specification §8.2): zero errors in Magic's
# full DRC style and in the kit's KLayout deck, on (a) the cell between two tap cells and (b) the
# mirrored 3 x 2 array with taps at the row ends (both built by grader/views.tcl).  Nothing is set aside (EFLAB specification §8.2).
source [file join [file dirname [file dirname [file normalize [info script]]]] klayout_report.tcl]
namespace eval eflab::drc {
    variable arrangements {taptest array}
    # Categories whose presence shows that the deck ran its FEOL and BEOL rules (without
    # -rd feol=1 -rd beol=1 it runs none and writes a clean-looking report).
    variable klayout_anchor_categories {difftap.3 poly.2 li.3 m1.2}
    variable klayout_timeout_s 600
}

# Summarise a "drc listall why" result ({message {boxes}} pairs): returns {ntiles nrules text}.
proc eflab::drc::summarise_why {why} {
    if {[llength $why] % 2} { error "drc listall why returned an odd-length list" }
    set n 0; set parts {}
    foreach {msg boxes} $why {
        incr n [llength $boxes]
        lappend parts "$msg \[[llength $boxes] tile(s)\]"
    }
    list $n [expr {[llength $why]/2}] [join [lrange $parts 0 2] "; "]
}

# Magic's full-style DRC over one arrangement already written by the views (SRC/<top>.mag,
# holding the cell CELL).  Runs inside Magic.  Returns the "drc listall why" list.
proc eflab::drc::magic_run {src top cell} {
    set mag [file join $src $top.mag]
    if {![file exists $mag]} { error "missing arrangement $mag" }
    # Load by name from the run folder, as the views did (a path argument did not switch to a
    # cell already in memory).
    set here [pwd]
    cd $src
    set rc [catch {load $top -dereference} err]
    cd $here
    if {$rc} { error "Magic could not load $top: $err" }
    # "cellname list self" follows the selection, not the loaded cell: ask the window.
    if {[cellname list window] ne $top} { error "Magic did not load $top (window shows [cellname list window])" }
    if {$cell ni [cellname list children $top]} { error "$top does not hold $cell (children: [cellname list children $top])" }
    select top cell
    drc on
    drc style drc(full)
    drc euclidean on
    drc check
    drc catchup
    drc listall why
}

proc eflab::drc::check_magic {ctx} {
    variable arrangements
    if {[info commands ::drc] eq ""} { return [list FAIL "Magic's drc command is not available (not running inside Magic)"] }
    set cell [dict get $ctx cell]
    set src [dict get $ctx src]
    set parts {}; set bad 0
    foreach v $arrangements {
        set why [magic_run $src [dict get $ctx top_$v] $cell]
        lassign [summarise_why $why] n nr text
        if {$nr > 0} {
            incr bad
            lappend parts "$v: $nr rule(s), $n error tile(s): $text"
        } else {
            lappend parts "$v: 0"
        }
    }
    # Leave the graded cell loaded for the checks that follow.
    set here [pwd]; cd $src; load $cell -dereference; cd $here
    list [expr {$bad ? "FAIL" : "PASS"}] "drc(full) [join $parts {, }]"
}

# Judge parsed KLayout reports: REPORTS is a list of {arrangement expected-top report-dict}.
# Returns {PASS|FAIL detail}.  Zero items in every category of every arrangement is a pass.
proc eflab::drc::judge_klayout {reports} {
    variable klayout_anchor_categories
    if {![llength $reports]} { return [list FAIL "no KLayout report to judge"] }
    set parts {}; set bad 0
    foreach r $reports {
        lassign $r v top rep
        if {[dict get $rep top] ne $top} {
            return [list FAIL "$v: report is for top cell '[dict get $rep top]', not $top"]
        }
        set cats [dict get $rep categories]
        foreach a $klayout_anchor_categories {
            if {$a ni $cats} {
                return [list FAIL "$v: report lacks category $a ([llength $cats] categories): the deck did not run its FEOL/BEOL rules"]
            }
        }
        set hits {}
        dict for {c k} [dict get $rep counts] { if {$k > 0} { lappend hits "$c $k" } }
        if {[llength $hits]} {
            incr bad
            lappend parts "$v: [dict get $rep total] item(s) in [llength $hits] of [llength $cats] categories ([join [lrange $hits 0 4] {, }])"
        } else {
            lappend parts "$v: 0 items in [llength $cats] categories"
        }
    }
    list [expr {$bad ? "FAIL" : "PASS"}] [join $parts {; }]
}

proc eflab::drc::check_klayout {ctx} {
    variable arrangements
    variable klayout_timeout_s
    set pdk [eflab::grade::env PDK_ROOT]
    set deck [file join $pdk $eflab::grade::kit libs.tech klayout drc sky130A_mr.drc]
    if {![file exists $deck]} { return [list FAIL "missing KLayout deck $deck"] }
    set klayout [eflab::grade::tool klayout]
    set out [dict get $ctx out]
    set reports {}
    foreach v $arrangements {
        set gds [file normalize [dict get $ctx gds_$v]]
        set top [dict get $ctx top_$v]
        if {![file exists $gds]} { return [list FAIL "missing $gds"] }
        set rep [file normalize [file join $out klayout_$v.lyrdb]]
        set log [file join $out klayout_$v.log]
        file delete -force $rep
        lassign [eflab::grade::run_timed $log $klayout_timeout_s $klayout -b -r $deck \
            -rd input=$gds -rd top_cell=$top -rd report=$rep \
            -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=0 -rd seal=0 -rd thr=1] rc text
        if {$rc == 124} { return [list FAIL "$v: klayout timed out after $klayout_timeout_s s (log $log)"] }
        if {$rc != 0} { return [list FAIL "$v: klayout exited $rc (log $log): [lindex [split [string trim $text] \n] end]"] }
        foreach line [split $text \n] {
            if {[regexp {^ERROR} $line]} { return [list FAIL "$v: klayout: $line"] }
        }
        if {[catch {eflab::klrdb::read $rep} d]} { return [list FAIL "$v: $d"] }
        lappend reports [list $v $top $d]
    }
    judge_klayout $reports
}

eflab::grade::register drc_magic 10 eflab::drc::check_magic
eflab::grade::register drc_klayout 10 eflab::drc::check_klayout
