#!/usr/bin/env tclsh
# Checks of the characteriser's Liberty files (EFLAB specification, §8.5 and §8.7):
#
#   tclsh bench/char/libcheck.tcl sta FILE...
#       OpenSTA (sta, else openroad) reads each file: any Warning or Error line, or a non-zero
#       exit, is a failure.
#   tclsh bench/char/libcheck.tcl compare COMMITTED REGENERATED CELL...
#       every figure of the library header and of each CELL lies within 1 % (time figures: or
#       0.5 ps, whichever is larger) of the regenerated one; texts equal; no figure missing.
#   tclsh bench/char/libcheck.tcl content FILE CELL...
#       the tables of §8.7 for each CELL (kind from template/cells.tcl): a logic cell has, per
#       timing arc, 5x5 cell_rise, cell_fall, rise_transition, fall_transition, rise_power and
#       fall_power tables; a leakage_power per input state; a capacitance on every input pin;
#       max_transition = the largest slew index and max_capacitance = the largest load index on
#       every output pin; pg_pins VPWR VGND VPB VNB.  A tap or fill cell: area, the 4 pg_pins, no
#       signal pin.
# Prints one line per finding and a last line "libcheck: PASS ..." or "libcheck: FAIL ...";
# exit status 0 or 1.
set here [file dirname [file normalize [info script]]]
source [file join $here libread.tcl]
source [file join $here charlib.tcl]

proc done {ok msg} {
    puts "libcheck: [expr {$ok ? "PASS" : "FAIL"}] $msg"
    exit [expr {$ok ? 0 : 1}]
}

# OpenSTA reads FILE; returns {ok detail}.
proc sta_read {file} {
    if {![file exists $file]} { return [list 0 "missing Liberty file $file"] }
    set tool ""
    foreach t {sta openroad} { if {[auto_execok $t] ne ""} { set tool $t; break } }
    if {$tool eq ""} { return [list 0 "neither sta nor openroad is on PATH"] }
    set b [expr {[info exists ::env(EFLAB_BUILD)] && $::env(EFLAB_BUILD) ne "" ? $::env(EFLAB_BUILD) : [file join $::eflab::char::root build]}]
    set dir [file join $b char sta]
    file mkdir $dir
    set scr [file join $dir read_[pid]_[file rootname [file tail $file]].tcl]
    set h [open $scr w]
    puts $h "read_liberty [list [file normalize $file]]"
    puts $h "puts \"eflab-sta-read-done \[llength \[get_lib_cells */*\]\]\""
    close $h
    if {$tool eq "sta"} {
        set cmd [list sta -no_init -no_splash -exit $scr]
    } else {
        set cmd [list openroad -no_init -no_splash -exit $scr]
    }
    set rc [catch {exec {*}$cmd 2>@1} out opts]
    set bad {}
    set cells ""
    foreach line [split $out \n] {
        if {[regexp {^eflab-sta-read-done (\d+)$} $line -> cells]} continue
        if {[regexp -nocase {warning|error} $line]} { lappend bad [string trim $line] }
    }
    if {$rc} { lappend bad "$tool exited with an error: [lindex [split $out \n] end]" }
    if {$cells eq ""} { lappend bad "$tool did not finish reading" }
    if {[llength $bad]} { return [list 0 "[file tail $file]: [join $bad {; }]"] }
    return [list 1 "[file tail $file]: $tool read $cells cell(s) with no warning"]
}

# §8.7 content of CELL in the parsed library LIB; returns a list of problems.
proc content {lib cell} {
    set bad {}
    set cells [::eflab::libread::cells $lib]
    if {![dict exists $cells $cell]} { return [list "$cell: no cell group"] }
    set f [::eflab::libread::flatten [dict get $cells $cell] ""]
    set top [::eflab::libread::flatten [list group library {} [lsearch -all -inline -not -regexp [lindex $lib 3] {^group cell }]]]
    set info [::eflab::char::cellinfo $cell]
    foreach pg {VPWR VGND VPB VNB} {
        if {![dict exists $f pg_pin($pg)]} { lappend bad "$cell: no pg_pin $pg" }
    }
    if {![dict exists $f area] || [lindex [dict get $f area] 0] ne "num" || [lindex [dict get $f area] 1] <= 0} {
        lappend bad "$cell: no positive area"
    }
    if {[dict get $info kind] ne "logic"} {
        if {[llength [lsearch -all -regexp [dict keys $f] {^pin\(}]]} { lappend bad "$cell: a [dict get $info kind] cell with a signal pin" }
        if {[llength [lsearch -all -regexp [dict keys $f] {timing|internal_power}]]} { lappend bad "$cell: a [dict get $info kind] cell with timing" }
        return $bad
    }
    # index values of the templates
    set idx [dict create]
    foreach tpl {lu_table_template(eflab_delay_5x5) power_lut_template(eflab_energy_5x5)} {
        foreach n {1 2} {
            set v {}
            for {set i 1} {[dict exists $top $tpl/index_$n\[$i\]]} {incr i} { lappend v [lindex [dict get $top $tpl/index_$n\[$i\]] 1] }
            if {[llength $v] != 5} { lappend bad "$tpl index_$n has [llength $v] values, not 5" }
            dict set idx $tpl,$n $v
        }
    }
    set slews [dict get $idx lu_table_template(eflab_delay_5x5),1]
    set loads [dict get $idx lu_table_template(eflab_delay_5x5),2]
    if {[llength $slews] == 5 && [llength $loads] == 5} {
        set maxtr [::eflab::char::maxof $slews]
        set maxcap [::eflab::char::maxof $loads]
    } else { set maxtr ""; set maxcap "" }
    # leakage per state
    foreach st [::eflab::char::states [dict get $info inputs]] {
        set w [::eflab::char::when $st]
        if {![dict exists $f "leakage_power($w)/value"]} { lappend bad "$cell: no leakage_power for state $w" }
    }
    foreach p [dict get $info inputs] {
        if {![dict exists $f pin($p)/capacitance]} { lappend bad "$cell: input $p has no capacitance" }
    }
    set arcs [::eflab::char::arcs [dict get $info inputs] [dict get $info outputs] [dict get $info functions]]
    foreach o [dict get $info outputs] {
        foreach {a lim} [list max_transition $maxtr max_capacitance $maxcap] {
            if {![dict exists $f pin($o)/$a]} { lappend bad "$cell: output $o has no $a"; continue }
            set v [lindex [dict get $f pin($o)/$a] 1]
            if {$lim ne "" && $v != $lim} { lappend bad "$cell: output $o $a $v is not the largest index value $lim" }
        }
    }
    foreach arc $arcs {
        set o [dict get $arc out]; set i [dict get $arc in]
        foreach {grp tabs tpl} {
            timing {cell_rise cell_fall rise_transition fall_transition} eflab_delay_5x5
            internal_power {rise_power fall_power} eflab_energy_5x5
        } {
            foreach t $tabs {
                set n 0
                for {set r 1} {$r <= 5} {incr r} {
                    for {set c 1} {$c <= 5} {incr c} {
                        if {[dict exists $f "pin($o)/$grp\($i)/$t\($tpl)/values\[$r,$c\]"]} { incr n }
                    }
                }
                if {$n != 25} { lappend bad "$cell: arc $i -> $o: $t has $n of 25 values" }
                if {[dict exists $f "pin($o)/$grp\($i)/$t\($tpl)/values\[6,1\]"] || [dict exists $f "pin($o)/$grp\($i)/$t\($tpl)/values\[1,6\]"]} {
                    lappend bad "$cell: arc $i -> $o: $t is larger than 5x5"
                }
            }
        }
    }
    return $bad
}

set args [lassign $argv mode]
if {[catch {
    switch -- $mode {
        sta {
            if {![llength $args]} { done 0 "no file given" }
            set ok 1; set msg {}
            foreach f $args {
                lassign [sta_read $f] o d
                puts $d
                if {!$o} { set ok 0; lappend msg $d }
            }
            done $ok "OpenSTA read [llength $args] file(s)[expr {$ok ? " with no warning" : ": [join $msg {; }]"}]"
        }
        compare {
            set cells [lassign $args committed regen]
            if {$committed eq "" || $regen eq "" || ![llength $cells]} { done 0 "usage: compare COMMITTED REGENERATED CELL..." }
            lassign [::eflab::libread::compare $committed $regen $cells] ok rep
            set lines [split $rep \n]
            foreach l [lrange $lines 0 end-1] { puts $l }
            done $ok "[file tail $committed] vs regenerated: [lindex $lines end]"
        }
        content {
            set cells [lassign $args file]
            if {$file eq "" || ![llength $cells]} { done 0 "usage: content FILE CELL..." }
            set lib [::eflab::libread::read $file]
            set bad {}
            foreach c $cells { lappend bad {*}[content $lib $c] }
            foreach b $bad { puts $b }
            done [expr {![llength $bad]}] "[file tail $file]: [llength $cells] cell(s), [llength $bad] problem(s)"
        }
        default { done 0 "unknown mode '$mode' (sta, compare, content)" }
    }
} err]} {
    done 0 "could not run: [lindex [split $err \n] 0]"
}
