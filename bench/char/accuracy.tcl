#!/usr/bin/env tclsh
# Simulator-accuracy check (EFLAB specification, §4.4; row sim.accuracy): re-runs some of the
# decks that produced a characterisation run's Liberty figures, once with the options they used
# and once with every option (gmin, abstol, chgtol, reltol, vntol) tightened by the
# specification's 4.4.tightening_factor, and shows that no figure moves by more than
# 4.4.max_change_fraction of itself, or, where the figure is near zero, of the largest entry of
# its Liberty table.
#
#   tclsh bench/char/accuracy.tcl -run DIR -out DIR2 ?-slew N? ?-limit F? ?-factor N?
#
#   -run    a run folder of bench/char/char.tcl (its manifest.tcl and decks)
#   -slew   the slew index whose table row is re-run, all 5 loads (default 3)
# For each corner of the run, the first logic cell's first arc: its DC deck (leakage) and the
# transient of that slew.  Figures: cell_rise, cell_fall, rise_transition, fall_transition
# (delays), rise_power and fall_power (internal energies), the leakage per state and, at slew 3,
# the pin capacitance.  The base run must reproduce the Liberty file's figures (to its 6 digits),
# which shows that the decks are the ones reported.  Each figure is judged by
# ::eflab::char::accuracy_judge: its change |tightened - base| against the limit (-limit, default
# the specification's 4.4.max_change_fraction, 1 %) x |base|, or, for a figure near zero (at most
# that limit x the largest |entry| of its Liberty table, the change the specification allows it),
# against the limit x that largest entry; a figure outside the tables (leakage, pin capacitance)
# by its own change.  -factor defaults to the specification's 4.4.tightening_factor (10).  Each
# deck is re-run with its own analysis's options (the dc set for the DC deck, the tran set for the
# transient) tightened.  Writes DIR2/accuracy.tsv (one line per figure, with the reference it was
# judged against) and prints the worst; exit 1 when a figure moves by more than the limit or
# anything cannot run.
set here [file dirname [file normalize [info script]]]
source [file join $here charlib.tcl]
source [file join $here libread.tcl]

proc fail {msg} { puts stderr "accuracy.tcl: FAIL: $msg"; exit 1 }

set run ""; set out ""; set slew 3
if {[catch {
    set limit [::eflab::spec 4.4.max_change_fraction]
    set factor [::eflab::spec 4.4.tightening_factor]
} err]} { fail $err }
set args $argv
while {[llength $args]} {
    set args [lassign $args a]
    switch -- $a {
        -run    { set args [lassign $args run] }
        -out    { set args [lassign $args out] }
        -slew   { set args [lassign $args slew] }
        -limit  { set args [lassign $args limit] }
        -factor { set args [lassign $args factor] }
        default { fail "unknown argument '$a'" }
    }
}
if {$run eq "" || $out eq ""} { fail "usage: accuracy.tcl -run DIR -out DIR2 ?-slew N? ?-limit F? ?-factor N?" }

set t0 [clock milliseconds]
if {[catch {
    set run [file normalize $run]
    set out [file normalize $out]
    set mf [file join $run manifest.tcl]
    if {![file exists $mf]} { error "missing manifest $mf (run bench/char/char.tcl first)" }
    source $mf
    if {![info exists manifest]} { error "$mf defines no manifest" }
    file delete -force $out
    file mkdir $out
    set jobs {}
    set plan {}
    dict for {cn cinf} [dict get $manifest corners] {
        set cell [lindex [dict keys [dict get $manifest cells]] 0]
        set info [dict get $manifest cells $cell]
        set arc [lindex [dict get $info arcs] 0]
        set tj $cn/tran_${cell}_[dict get $arc in]_[dict get $arc out]_s$slew
        set dj $cn/dc_$cell
        foreach j [list $tj $dj] {
            if {![dict exists $manifest jobs $j]} { error "the manifest has no job $j" }
        }
        foreach tag {base tight} {
            foreach j [list $tj $dj] an {tran dc} {
                set base [dict get $cinf options $an]
                set opts [expr {$tag eq "base" ? $base : [::eflab::simopts::tightened $base $factor {gmin abstol chgtol reltol vntol}]}]
                set deck [::eflab::char::readfile [dict get $manifest jobs $j deck]]
                set want ".options [::eflab::char::optstring $base]"
                if {[regexp -all -line "^[string map {. \\.} $want]\$" $deck] != 1} {
                    error "deck [dict get $manifest jobs $j deck] does not hold the run's options line '$want' once"
                }
                set deck [string map [list $want ".options [::eflab::char::optstring $opts]"] $deck]
                set name $cn/${tag}_[file tail $j]
                set expect {}
                foreach line [split $deck \n] {
                    if {[regexp {^meas tran (\S+) } $line -> m]} { lappend expect $m }
                    if {[regexp {^print (\S+)$} $line -> m]} { lappend expect $m }
                }
                lappend jobs [dict create name $name dir [file join $out $cn] deck $deck expect $expect]
            }
        }
        lappend plan [list $cn $cell $info $arc $tj $dj]
    }
    set res [::eflab::char::run_jobs $jobs]
    set rows {}
    set tmax [dict create]
    set worst 0.0; set wrow ""
    set nfig 0
    set bad {}
    foreach p $plan {
        lassign $p cn cell info arc tj dj
        set corner [dict get $manifest corners $cn corner]
        set loads [dict get $manifest corners $cn index loads]
        set vdd [dict get $corner vdd]
        set tm [dict get $manifest jobs $tj timing]
        set fig [dict create]
        foreach tag {base tight} {
            set dc [dict get $res $cn/${tag}_[file tail $dj]]
            set tr [dict get $res $cn/${tag}_[file tail $tj]]
            set T [::eflab::char::arc_tables $arc $info $corner $loads [list $tr] [list $tm] $dc [list $slew]]
            foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                set k 0
                foreach v [lindex [dict get $T $t] 0] {
                    incr k
                    dict set fig "$t\[$slew,$k\]" $tag $v
                    dict set fig "$t\[$slew,$k\]" load [lindex $loads [expr {$k-1}]]
                }
            }
            if {$slew == 3} {
                dict set fig rise_capacitance $tag [expr {[dict get $T cap_rise] / 1e-15}]
                dict set fig fall_capacitance $tag [expr {[dict get $T cap_fall] / 1e-15}]
            }
            set k 0
            foreach st [::eflab::char::states [dict get $info inputs]] {
                dict set fig "leakage([::eflab::char::when $st])" $tag [expr {[::eflab::char::getv $dc s${k}_ileak] * $vdd / 1e-12}]
                incr k
            }
        }
        # The base run reproduces the reported (Liberty) figures.
        set lib [::eflab::libread::read [dict get $manifest corners $cn lib]]
        set lf [::eflab::libread::flatten [dict get [::eflab::libread::cells $lib] $cell] ""]
        set tpath "pin([dict get $arc out])/timing([dict get $arc in])"
        set ppath "pin([dict get $arc out])/internal_power([dict get $arc in])"
        dict for {f d} $fig {
            if {[regexp {^(\w+)\[(\d+),(\d+)\]$} $f -> t i j]} {
                set path [expr {[string match *_power $t] ? $ppath : $tpath}]/$t/values\[$i,$j\]
            } elseif {[regexp {^leakage\((.*)\)$} $f -> w]} {
                set path "leakage_power($w)/value"
            } else {
                set path "pin([dict get $arc in])/$f"
            }
            # table groups carry their template name: cell_rise(eflab_delay_5x5)
            set re "^[string map {( \\( ) \\) [ \\[ ] \\] ! \\!} $path]\$"
            regsub {/(\w+)/values} $re {/\1\([^)]*\)/values} re
            set hits [lsearch -all -inline -regexp [dict keys $lf] $re]
            if {[llength $hits] != 1} { error "$cn: the Liberty file has [llength $hits] figures $path" }
            set lv [lindex [dict get $lf [lindex $hits 0]] 1]
            set b [dict get $d base]
            if {[regexp {^(\w+)\[(\d+),(\d+)\]$} $f -> t]} {
                # the largest |entry| of the figure's whole Liberty table (all slews and loads)
                set gp "[expr {[string match *_power $t] ? $ppath : $tpath}]/$t"
                set tre "^[string map {( \\( ) \\) [ \\[ ] \\] ! \\!} $gp]\\(\[^)\]*\\)/values\\\[\\d+,\\d+\\\]\$"
                set tv [lmap k [lsearch -all -inline -regexp [dict keys $lf] $tre] { expr {abs([lindex [dict get $lf $k] 1])} }]
                if {[llength $tv] != 25} { error "$cn: the Liberty table of $f has [llength $tv] entries, not 25" }
                dict set tmax $f [::eflab::char::maxof $tv]
            }
            if {abs($lv - $b) > 1e-5 * abs($b) + 1e-12} {
                lappend bad "$cn $f: the base re-run gives [::eflab::char::fmt $b], the Liberty file $lv: not the reported figure"
            }
        }
        dict for {f d} $fig {
            set b [dict get $d base]; set t [dict get $d tight]
            set kind [expr {[string match *_power* $f] ? "energy" : ([string match leakage* $f] ? "leakage" : ([string match *capacitance $f] ? "capacitance" : "delay"))}]
            set tm [expr {[dict exists $tmax $f] ? [dict get $tmax $f] : ""}]
            lassign [::eflab::char::accuracy_judge $b $t $limit $tm] ok change ref
            incr nfig
            set against [expr {$ref eq "table" ? "1 % of the table's largest |entry| [::eflab::char::fmt $tm]" : "itself"}]
            lappend rows [list $cn $f $kind [::eflab::char::fmt $b] [::eflab::char::fmt $t] [format %.4f [expr {100.0 * $change}]] $against [expr {$ok ? "ok" : "MOVED"}]]
            if {$change > $worst || $wrow eq ""} { set worst $change; set wrow "$cn $f" }
            if {!$ok} { lappend bad "$cn $f ($kind): [::eflab::char::fmt $b] -> [::eflab::char::fmt $t] with options /$factor: [format %.3f [expr {100.0 * $change}]] % of $against > [expr {100.0 * $limit}] %" }
        }
    }
    set txt "corner\tfigure\tkind\tbase\ttightened\tchange_pct\tjudged_against\tverdict\n"
    foreach r $rows { append txt [join $r \t]\n }
    ::eflab::char::writefile [file join $out accuracy.tsv] $txt
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    puts "accuracy.tcl: $nfig figures at slew index $slew, options tightened $factor-fold: worst change [format %.3f [expr {100.0 * $worst}]] % ($wrow), limit [expr {100.0 * $limit}] %; [format %.1f $secs] s; table [file join $out accuracy.tsv]"
    if {[llength $bad]} { error [join $bad "; "] }
} err]} {
    fail $err
}
exit 0
