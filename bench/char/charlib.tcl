# EFLAB characteriser library: ngspice deck writers, the table arithmetic and the Liberty writer.
# EFLAB specification, §4.4 (simulator options), §8.5 and §8.7 (Liberty).  What the benches share
# (the number reader, the subcircuit-port reader, the instance writer, the deck header, the strict
# parser of ngspice's output, the job runner and the simulator options per corner) is the bench
# library's (bench/lib/bench.tcl); the independent re-simulation bench (bench/resim/resim.py)
# shares none of it, on purpose.
#
# Every proc that finds a problem raises a Tcl error naming it; the command-line scripts turn it
# into a message and exit status 1.  Nothing here passes, skips or guesses on a fault.
#
# Method (written into each Liberty file's header as well):
#  * Netlists: the RC-extracted netlist of each logic cell (views rebuilt from the .mag, §8.1),
#    with each net's capacitance counted once (grader/rccaps.tcl).
#  * Index values, per corner, from a probe of the basis cell (the reference eflab__inv_1, its
#    RC-extracted netlist; the hand schematic has no junction areas and leaks 100 times more at
#    the slow corner) so that every cell of a library shares one grid:
#      loads  = Cin x {1, 2, 4, 8, 16} (load index 3 = a fan-out of 4), Cin = the basis cell's
#               input capacitance;
#      slews  = 5 values spaced geometrically from the faster output transition at load index 1
#               (step input) to the top slew; the top slew (EFLAB specification, §8.7: no delay
#               or transition entry below zero, the largest slew index at most twice the largest
#               output transition of the file) is the first kept of at most range_probes
#               candidates, starting at 8.7.max_slew_over_transition x the slower output
#               transition at load index 5 (step input) / (1 + range_slew_margin), each next one
#               range_shrink x the one before.  A candidate is run as the table's transient of
#               the basis cell at load indices 1 and 5 and kept when every delay at load index 1
#               is at least range_delay_margin x the candidate and the candidate x
#               (1 + range_slew_margin) is at most 8.7.max_slew_over_transition x the largest
#               output transition of those runs (choose_ranges).
#    Every index value is rounded to 2 significant digits (the top one down).
#  * Before a file is written, its delay and transition entries are checked (check_ranges): one
#    below zero, or a largest slew index above 8.7.max_slew_over_transition x the file's largest
#    output transition, is an error naming it, and the file is not written.
#  * Tables: one transient per (cell, arc, corner, slew): the arc's input ramps up, holds until
#    every output has settled, ramps down and holds again; 5 copies of the cell, one per load
#    index value (an ideal capacitor on the output), each with its own input and supply sources.
#    A linear ramp of (slew / 0.6) gives the slew index value between 20 % and 80 % of VDD.
#    Largest time step: 1/20 of the smallest slew index value (a step of 1/2000 of the run, as
#    first used, moved the delays by 1.2 % and the energies by 3 % at the typical corner).
#    Delay 50 % in to 50 % out, transition 20 % to 80 %.
#  * Internal energy: VDD x the charge drawn from the supply rails VPWR and VPB (tied to one
#    source; VGND and VNB are not integrated) over the integration window (below), less the
#    current that source draws from the copy settled in the initial input state (half a ramp
#    before the input edge) up to the output's 50 % crossing and settled in the final state (at
#    the window's end) after it, less, for a rising output, the charge put on the load capacitor (C_load x VDD x
#    dV_out, dV_out the output's change over the window).  The input pin's charge (delivered by
#    the ideal input source) is not included: it is the pin capacitance's.  The switching energy
#    of the load is left to the timer (OpenSTA: C V^2 / 2 per transition).  The window's charge
#    and the settled currents subtracted from it are read at the same VPWR source in the same run,
#    so that the round-off that source carries (about 1e-18 A at 0.20 V, different for each copy
#    and for the DC run; bench/lib/simopts.tcl) cancels; each settled current must lie within
#    settle_i of the DC run's VPWR current of its state.  A window that is not a full cycle
#    cannot be read on the ground side, where the load's and the input's charges pass too.
#  * Integration window of each copy: from the input edge to 10 output transitions after the
#    later of the output's 50 % crossing and the end of the input ramp (shorter windows keep the
#    leakage subtracted small; at the slow corner leakage over a whole hold would swamp the
#    energy).  Settling: at that point and at the end of the hold the output must lie within
#    0.5 % of VDD of its DC level, and the point must lie inside the hold; else the run fails.
#  * Options per corner: the bench library's (bench/lib/simopts.tcl, fine precision): its dc set
#    for the DC runs, its tran set for the transients; the run checks that every leakage current
#    and every window's mean supply current is resolved by them (EFLAB specification, §4.4).
#  * Leakage per input state: VDD x the DC current of the cell read on the ground side (through a
#    0 V source between VGND and VNB and ground; bench/lib/simopts.tcl says why), output unloaded.
#  * Pin capacitance: the charge delivered by the ideal input source over the rising (falling)
#    integration window, less the DC input current over the window (split as for the energy),
#    divided by VDD, at slew index 3
#    and load index 3; capacitance = the mean of rise_capacitance and fall_capacitance.

namespace eval ::eflab::char {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    # Simulator options: the bench library's per corner at its fine precision (reltol 1e-5: with
    # 1e-4 the ten-fold tightening of EFLAB specification, §4.4 moved the slow corner's smallest
    # internal energies by 1.2 % of themselves; 1e-5 costs no run time here, the largest time
    # step sets the step count).
    variable precision fine
    # Corner models and temperatures (EFLAB specification, §4.2).
    variable corner_model {tt 25 ss -40 ff 125}
    # Thresholds in % of VDD.
    variable thr [dict create in 50 out 50 slew_lo 20 slew_hi 80]
    # Liberty units.  Delays are microseconds at 0.2 V (milliseconds at the slow corner).
    variable units [dict create time 1e-6 time_name 1us cap 1e-15 cap_name ff \
        energy 1e-15 leak 1e-12 leak_name 1pW]
    variable basis eflab__inv_1
    variable load_mult {1 2 4 8 16}
    variable probe_loads {1e-15 10e-15}
    # ngspice runs: the bench library's job runner (at most 3 at once, EFLAB_NGSPICE_JOBS lowers
    # it; 1200 s each).
    # Settling limits (fraction of VDD; fraction of leakage, floor in A).
    variable settle_v 0.005
    # ... and the VPWR current settled in each state within settle_i of the DC run's (the VPWR
    # reading's round-off, about 1e-18 A at 0.20 V, is 1 % of the slow corner's leakage).
    variable settle_i 0.05
    # Integration window of a copy: from the input edge to settle_k output transitions after the
    # later of the output's 50 % crossing and the input ramp's end.
    variable settle_k 10
    # Holds: the window after each input edge is (ramp + hold_mult x t_resp), t_resp = the largest
    # (50 % delay + 2 x transition) at load index 5 seen by the probe.
    variable hold_mult 10
    # Largest time step of a table transient: the smallest slew index value / tmax_div.
    variable tmax_div 20
}

# ---------------------------------------------------------------- small helpers

# The bench library (bench/lib): its readers, writers and limits are used here under their own
# names (imported, not copied).
source [file join [file dirname [file dirname [file normalize [info script]]]] lib bench.tcl]
namespace eval ::eflab::bench { namespace export readfile writefile is_number number maxof minof need_tool inst getv }
namespace eval ::eflab::char { namespace import ::eflab::bench::* }

# The model library (PDK_ROOT and the specification's kit and model library).
proc ::eflab::char::pdk_lib {} { ::eflab::bench::model_lib }

# Round to N significant digits (deterministic: through a %e string).
proc ::eflab::char::round_sig {x {n 2}} {
    if {$x == 0} { return 0.0 }
    return [expr {double([format %.[expr {$n-1}]e $x])}]
}

# Liberty/SPICE number: 6 significant digits, deterministic text.
proc ::eflab::char::fmt {x} {
    set s [format %.6g $x]
    if {$s eq "-0"} { set s 0 }
    return $s
}

# Deck time value: 12 significant digits (a short ramp after a long hold stays distinct).
proc ::eflab::char::ft {x} { format %.12g $x }

# A value of the EFLAB specification (template/spec.tcl).
proc ::eflab::char::spec {key} { ::eflab::spec $key }

# The simulator options of a corner (dict as ::eflab::char::corner returns): a dict dc -> option
# values, tran -> option values, from the bench library (bench/lib/simopts.tcl) at this bench's
# precision.  A model and temperature that are no corner of the specification are an error.
proc ::eflab::char::sim_options {corner} {
    variable precision
    set c [::eflab::simopts::corner_of [dict get $corner model] [dict get $corner temp]]
    dict create dc [::eflab::simopts::values $c dc $precision] tran [::eflab::simopts::values $c tran $precision]
}

# Options string for .options; OPTS a dict of option values (bench/lib/simopts.tcl).
proc ::eflab::char::optstring {opts} { ::eflab::simopts::format_values $opts }

# Corner name tt_025C_0v20 -> dict model tt temp 25 vdd 0.2 name tt_025C_0v20.
proc ::eflab::char::corner {name} {
    variable corner_model
    if {![regexp {^(tt|ss|ff)_(n?)([0-9]{2,3})C_([0-9])v([0-9]{2})$} $name -> m neg t vi vf]} {
        error "bad corner name '$name' (want e.g. tt_025C_0v20)"
    }
    set temp [expr {($neg eq "n" ? -1 : 1) * [scan $t %d]}]
    if {[dict get $corner_model $m] != $temp} {
        error "corner $name: model $m goes with [dict get $corner_model $m] C (EFLAB specification, §4.2)"
    }
    set vdd [expr {[scan $vi %d] + [scan $vf %d] / 100.0}]
    dict create name $name model $m temp $temp vdd $vdd
}

# ---------------------------------------------------------------- cells and netlists

# Canonical copy of an extracted netlist SRC in DST (::eflab::bench::canonical: the element lines
# of .subckt CELL sorted and renamed), so equal layouts give equal decks and equal figures.
proc ::eflab::char::canonical_netlist {src dst cell} {
    if {[catch {::eflab::bench::canonical [readfile $src] [list $cell]} text]} { error "netlist $src: $text" }
    writefile $dst "* canonical copy of $src (bench/char: elements sorted and renamed)\n$text\n"
    return $dst
}

# The ports a logic cell's netlist must have: its inputs and outputs (template/cells.tcl) and the
# four supply pins.  INFO: a cell record of cellinfo.
proc ::eflab::char::cell_ports {info} {
    concat [dict get $info inputs] [dict get $info outputs] {VGND VPWR VNB VPB}
}

# Tcl function expression of the cell (cells.tcl) -> value for an assignment dict.
proc ::eflab::char::evalfn {expr assign} {
    dict with assign {}
    expr $expr
}

# Function of output OUT of CELL as a Liberty string: "(!A)".
proc ::eflab::char::liberty_function {expr} {
    set s [string map {$ "" && & || | " " ""} $expr]
    return "($s)"
}

# The timing arcs of a logic cell: list of dicts
#   in OUT out OUT sense negative_unate|positive_unate side {pin value ...}
# side = the first assignment of the other inputs (binary count, inputs in order) under which the
# output follows the input.
proc ::eflab::char::arcs {inputs outputs functions} {
    set arcs {}
    foreach o $outputs {
        set fx [dict get $functions $o]
        foreach i $inputs {
            set others [lsearch -all -inline -not -exact $inputs $i]
            set n [llength $others]
            set senses {}
            set first ""
            for {set k 0} {$k < (1 << $n)} {incr k} {
                set side [dict create]
                set j 0
                foreach p $others { dict set side $p [expr {($k >> ($n-1-$j)) & 1}]; incr j }
                set a0 [dict merge $side [dict create $i 0]]
                set a1 [dict merge $side [dict create $i 1]]
                set y0 [expr {[evalfn $fx $a0] ? 1 : 0}]
                set y1 [expr {[evalfn $fx $a1] ? 1 : 0}]
                if {$y0 == $y1} continue
                set s [expr {$y1 ? "positive_unate" : "negative_unate"}]
                if {$s ni $senses} { lappend senses $s }
                if {$first eq ""} { set first [list $side $s] }
            }
            if {$first eq ""} continue
            if {[llength $senses] > 1} { error "arc $i -> $o is not unate: not supported by this characteriser" }
            lappend arcs [dict create in $i out $o sense [lindex $first 1] side [lindex $first 0]]
        }
    }
    return $arcs
}

# Every input state of INPUTS, in binary count order: list of assignment dicts.
proc ::eflab::char::states {inputs} {
    set n [llength $inputs]
    set r {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set a [dict create]
        set j 0
        foreach p $inputs { dict set a $p [expr {($k >> ($n-1-$j)) & 1}]; incr j }
        lappend r $a
    }
    return $r
}

# Liberty "when" string of a state: A&!B.
proc ::eflab::char::when {state} {
    set t {}
    dict for {p v} $state { lappend t [expr {$v ? $p : "!$p"}] }
    join $t &
}

# Cell record from cells.tcl: dict kind inputs outputs functions (out -> Tcl expr).
proc ::eflab::char::cellinfo {cell} {
    variable root
    if {![namespace exists ::eflab::cells]} { uplevel #0 [list source [file join $root template cells.tcl]] }
    set kind [::eflab::cells::get $cell kind]
    set d [dict create kind $kind]
    if {$kind eq "logic"} {
        dict set d inputs [::eflab::cells::get $cell inputs]
        dict set d outputs [::eflab::cells::get $cell outputs]
        dict set d functions [::eflab::cells::get $cell function]
        foreach o [dict get $d outputs] {
            if {![dict exists $d functions $o]} { error "cell $cell: no function for output $o in template/cells.tcl" }
        }
    }
    return $d
}

# Area in um^2 from the FIXED_BBOX of a .mag (units 0.005 um under magscale 1 2).
proc ::eflab::char::mag_area {magfile} {
    set s [readfile $magfile]
    if {![regexp -line {^magscale 1 2$} $s]} { error "$magfile: not under 'magscale 1 2'" }
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $s -> x0 y0 x1 y1]} {
        error "$magfile has no FIXED_BBOX property"
    }
    return [expr {($x1-$x0) * ($y1-$y0) * 0.005 * 0.005}]
}

# ---------------------------------------------------------------- decks

# The first lines of a deck (bench/lib's header): title, the corner's model library section and
# temperature, the options OPTS (a dict of option values), the netlist.
proc ::eflab::char::header {title corner netlist opts} {
    ::eflab::bench::header [dict create title $title comments [list "EFLAB characteriser (bench/char); corner [dict get $corner name]"] \
        lib [pdk_lib] model [dict get $corner model] temp [dict get $corner temp] options [optstring $opts] include [list $netlist]]
}

# DC deck: one copy of CELL (x1), output(s) unloaded, its supply current read on the ground side
# (bench/lib/simopts.tcl: the 0 V source vss1 between its VGND and VNB and ground); for each input
# state an op printing
#   s<k>_ileak      the DC current of the cell on the ground side (A, positive): the leakage
#   s<k>_idd        the current of the VPWR source vdd1 (A, negative when it supplies): the DC
#                   current subtracted from the table windows' VPWR charge (arc_tables)
#   s<k>_iin_<pin>  the input sources' currents;  s<k>_v_<out>  the output voltages
#   s<k>_<x>_<p>    for each transistor x of the cell and p in id, ibd, ibs: its BSIM4 drain
#                   current and junction currents (bench/lib: device_vector), from the same op
# With DRIVE, a second copy has each output held at VDD/2 by a source: its current is the output
# drive of the state (s<k>_idr_<out>).  Returns {deck expect}: expect = the printed names.
proc ::eflab::char::dc_deck {cell netlist info corner opts {drive 0}} {
    set vdd [dict get $corner vdd]
    set text [readfile $netlist]
    set ports [::eflab::bench::subckt_ports $text $cell {} "netlist $netlist"]
    set devs [::eflab::bench::transistors $text $cell]
    set l [header "DC: leakage per input state of $cell" $corner $netlist $opts]
    set inputs [dict get $info inputs]
    set outputs [dict get $info outputs]
    lassign [::eflab::bench::supply_sources 1 $vdd] sl map
    lappend l {*}$sl
    foreach p $inputs { lappend l "vi_$p in_$p 0 0"; dict set map $p in_$p }
    foreach o $outputs { dict set map $o out_$o }
    lappend l [inst x1 $cell $ports $map]
    if {$drive} {
        lappend l "vdd2 vp2 0 $vdd"
        set map2 [dict create VPWR vp2 VPB vp2 VGND 0 VNB 0]
        foreach p $inputs { dict set map2 $p in_$p }
        foreach o $outputs {
            lappend l "vf_$o dr_$o 0 [expr {$vdd / 2.0}]"
            dict set map2 $o dr_$o
        }
        lappend l [inst x2 $cell $ports $map2]
    }
    lappend l ".control" "set numdgt=10" "echo $::eflab::bench::begin"
    set expect {}
    set k 0
    foreach st [states $inputs] {
        foreach p $inputs { lappend l "alter vi_$p dc = [expr {[dict get $st $p] ? $vdd : 0}]" }
        lappend l "op"
        set pr [list "s${k}_ileak = i(vss1)" "s${k}_idd = i(vdd1)"]
        foreach p $inputs { lappend pr "s${k}_iin_$p = i(vi_$p)" }
        foreach o $outputs { lappend pr "s${k}_v_$o = v(out_$o)" }
        foreach d $devs {
            foreach q {id ibd ibs} { lappend pr "s${k}_[string tolower [lindex $d 0]]_$q = [::eflab::bench::device_vector x1 $d $q]" }
        }
        if {$drive} {
            foreach o $outputs { lappend pr "s${k}_idr_$o = i(vf_$o)" }
        }
        foreach p $pr {
            set i [string first = $p]
            set n [string trim [string range $p 0 [expr {$i-1}]]]
            set e [string trim [string range $p [expr {$i+1}] end]]
            lappend l "let $n = $e" "print $n"
            lappend expect $n
        }
        incr k
    }
    lappend l "echo $::eflab::bench::end" ".endc" ".end"
    return [list [join $l \n]\n $expect]
}

# Transient deck for one arc and one input slew, one copy of the cell per load.
#   arc:   dict in out sense side
#   slew:  input transition (s, 20-80 %); loads: list of F; hold: s after each ramp
# Returns {deck expect timing} where timing = dict t1 t2 tstop ramp.
#   tmax:  largest time step (s); 0: the run's length / 2000
proc ::eflab::char::tran_deck {cell netlist info corner opts arc slew loads hold {tmax 0}} {
    variable thr
    variable settle_k
    set vdd [dict get $corner vdd]
    set ports [::eflab::bench::subckt_ports_file $netlist $cell]
    set lo [expr {[dict get $thr slew_lo] / 100.0}]
    set hi [expr {[dict get $thr slew_hi] / 100.0}]
    set ramp [expr {$slew / ($hi - $lo)}]
    set t1 [expr {$ramp}]
    set t2 [expr {$t1 + $ramp + $hold}]
    set tstop [expr {$t2 + $ramp + $hold}]
    set l [header "TRAN: [dict get $arc in] -> [dict get $arc out] of $cell, slew [fmt $slew] s" $corner $netlist $opts]
    set in [dict get $arc in]
    set out [dict get $arc out]
    set inputs [dict get $info inputs]
    set outputs [dict get $info outputs]
    set pwl "pwl(0 0 [ft $t1] 0 [ft [expr {$t1+$ramp}]] $vdd [ft $t2] $vdd [ft [expr {$t2+$ramp}]] 0)"
    set k 0
    foreach c $loads {
        incr k
        lappend l "vdd$k vp$k 0 $vdd"
        lappend l "va$k a$k 0 $pwl"
        set map [dict create VPWR vp$k VPB vp$k VGND 0 VNB 0 $in a$k]
        dict for {p v} [dict get $arc side] {
            lappend l "vs${k}_$p s${k}_$p 0 [expr {$v ? $vdd : 0}]"
            dict set map $p s${k}_$p
        }
        foreach o $outputs { dict set map $o y${k}_$o }
        lappend l [inst x$k $cell $ports $map]
        lappend l "cl$k y${k}_$out 0 [fmt $c]"
    }
    # The run goes 1 % of a hold past the last window end, so that every "at=" lies inside it.
    set tsim [expr {$tstop + 0.01 * $hold}]
    if {$tmax <= 0} { set tmax [expr {$tsim / 2000.0}] }
    lappend l ".control" "set numdgt=10"
    lappend l "tran [ft $tmax] [ft $tsim] 0 [ft $tmax]"
    lappend l "echo $::eflab::bench::begin"
    set expect {}
    set vm [fmt [expr {$vdd * [dict get $thr in] / 100.0}]]
    set vo [fmt [expr {$vdd * [dict get $thr out] / 100.0}]]
    set vl [fmt [expr {$vdd * $lo}]]
    set vh [fmt [expr {$vdd * $hi}]]
    set neg [expr {[dict get $arc sense] eq "negative_unate"}]
    for {set k 1} {$k <= [llength $loads]} {incr k} {
        set y "v(y${k}_$out)"
        # window 1: input rises at t1; window 2: input falls at t2.
        foreach w {1 2} ts [list $t1 $t2] te [list $t2 $tstop] indir {rise fall} {
            set outdir [expr {($indir eq "rise") != $neg ? "rise" : "fall"}]
            set tsf [ft $ts]; set tef [ft $te]
            set m {}
            lappend m "meas tran d${w}_$k trig v(a$k) val=$vm $indir=1 td=$tsf targ $y val=$vo $outdir=1 td=$tsf"
            if {$outdir eq "rise"} {
                lappend m "meas tran t${w}_$k trig $y val=$vl rise=1 td=$tsf targ $y val=$vh rise=1 td=$tsf"
            } else {
                lappend m "meas tran t${w}_$k trig $y val=$vh fall=1 td=$tsf targ $y val=$vl fall=1 td=$tsf"
            }
            # Integration end of this copy: settle_k output transitions after the later of the
            # output's 50 % crossing and the end of the input ramp.
            set ea "ea${w}_$k"; set eb "eb${w}_$k"; set te "te${w}_$k"
            lappend m "let $ea = [ft [expr {$ts + $ramp * [dict get $thr in] / 100.0}]] + d${w}_$k"
            lappend m "let $eb = [ft [expr {$ts + $ramp}]]"
            lappend m "let $te = ($ea + $eb + abs($ea - $eb)) / 2 + $settle_k * t${w}_$k"
            lappend m "print $te"
            lappend m "meas tran q${w}_$k integ i(vdd$k) from=$tsf to= \$&$te"
            lappend m "meas tran qi${w}_$k integ i(va$k) from=$tsf to= \$&$te"
            lappend m "meas tran vt${w}_$k find $y at= \$&$te"
            lappend m "meas tran vs${w}_$k find $y at=$tsf"
            lappend m "meas tran ve${w}_$k find $y at=$tef"
            # the copy's VPWR current settled in the window's initial state, half a ramp before its
            # input edge (at the edge itself the ramp's displacement current through the input's
            # capacitance to VPWR and VPB has begun); the final state's is the next window's, or
            # at the run's end
            lappend m "meas tran is${w}_$k find i(vdd$k) at=[ft [expr {$ts - $ramp / 2.0}]]"
            if {$w == 2} { lappend m "meas tran is3_$k find i(vdd$k) at=$tef" }
            foreach x $m {
                lappend l $x
                switch -- [lindex $x 0] {
                    meas { lappend expect [lindex $x 2] }
                    print { lappend expect [lindex $x 1] }
                }
            }
        }
    }
    lappend l "echo $::eflab::bench::end" ".endc" ".end"
    return [list [join $l \n]\n $expect [dict create t1 $t1 t2 $t2 tstop $tstop ramp $ramp]]
}

# ---------------------------------------------------------------- runs

# Run JOBS (list of dicts: name dir deck expect) through the bench library's job runner and its
# strict parser (bench/lib/jobs.tcl, run_decks): DIR/NAME.sp and DIR/NAME.log; returns dict name ->
# parsed values (and _seconds); any failure raises an error naming every failed job.
proc ::eflab::char::run_jobs {jobs} { ::eflab::bench::run_decks $jobs }

# ---------------------------------------------------------------- probe and index values

# Probe transient of the basis cell: step-like input, two loads.  The ramp is 1/1000 of the
# fastest time constant (C_a x VDD / the strongest drive current of the DC run DCRES).
proc ::eflab::char::probe_deck {cell netlist info corner opts arc hold dcres} {
    variable probe_loads
    set vdd [dict get $corner vdd]
    set imax 0
    foreach o [dict get $info outputs] {
        set k 0
        foreach st [states [dict get $info inputs]] {
            set i [expr {abs([getv $dcres s${k}_idr_$o])}]
            if {$i > $imax} { set imax $i }
            incr k
        }
    }
    if {$imax <= 0} { error "probe: zero drive current" }
    set ramp [expr {1e-3 * [lindex $probe_loads 0] * $vdd / $imax}]
    tran_deck $cell $netlist $info $corner $opts $arc [expr {0.6 * $ramp}] $probe_loads $hold
}

# Hold for the probe from the DC drive currents: 200 x C_max x VDD / (weakest drive current).
proc ::eflab::char::probe_hold {dcres info corner} {
    variable probe_loads
    set vdd [dict get $corner vdd]
    set imin ""
    foreach o [dict get $info outputs] {
        set k 0
        foreach st [states [dict get $info inputs]] {
            set i [expr {abs([getv $dcres s${k}_idr_$o])}]
            if {$imin eq "" || $i < $imin} { set imin $i }
            incr k
        }
    }
    if {$imin <= 0} { error "probe: zero drive current" }
    return [expr {200.0 * [maxof $probe_loads] * $vdd / $imin}]
}

proc ::eflab::char::lin {ab c ca} { lassign $ab a b; expr {$a + $b * ($c - $ca)} }

namespace eval ::eflab::char {
    # Top slew index value (EFLAB specification, §8.7; choose_ranges): at most range_probes
    # candidates per corner, each range_shrink x the one before (rounded down to 2 significant
    # digits).  A candidate is kept when, on the basis cell at load indices 1 and 5, every delay
    # at load index 1 is at least range_delay_margin x the candidate (a delay changes by
    # slew / 0.6 x the shift of the input's switching point, so 0.05 keeps it positive under a
    # further shift of 3 % of VDD) and the candidate x (1 + range_slew_margin) is at most
    # 8.7.max_slew_over_transition x the largest output transition of those runs.
    variable range_probes 8
    variable range_shrink 0.7
    variable range_delay_margin 0.05
    variable range_slew_margin 0.05
}

# Index values from the probe results P (parse of probe_deck) for the basis arc.  TOP: the top
# slew index value (s, 2 significant digits, from choose_ranges); "" takes the first candidate:
# hi / (1 + range_slew_margin) rounded down, hi from slew_bounds.
# Returns dict slews (s) loads (F) cin (F) tresp (s, at load index 5, step input) lo hi (s,
# slew_bounds of the step probe).
proc ::eflab::char::index_values {pres corner {top ""}} {
    variable probe_loads
    variable load_mult
    variable range_slew_margin
    set vdd [dict get $corner vdd]
    lassign $probe_loads ca cb
    # Cin from the probe's first copy: mean of rising and falling input charge / VDD.
    set cin [expr {(abs([getv $pres qi1_1]) + abs([getv $pres qi2_1])) / 2.0 / $vdd}]
    set loads {}
    foreach m $load_mult { lappend loads [expr {[round_sig [expr {$cin * $m / 1e-15}]] * 1e-15}] }
    # Output transitions and delays as linear functions of the load.
    set at {}
    foreach w {1 2} {
        foreach q {t d} {
            set va [getv $pres ${q}${w}_1]
            set vb [getv $pres ${q}${w}_2]
            dict set at $q$w [list $va [expr {($vb - $va) / ($cb - $ca)}]]
        }
    }
    set l1 [lindex $loads 0]; set l5 [lindex $loads end]
    lassign [slew_bounds [list [lin [dict get $at t1] $l1 $ca] [lin [dict get $at t2] $l1 $ca]] \
        [list [lin [dict get $at t1] $l5 $ca] [lin [dict get $at t2] $l5 $ca]]] lo hi
    if {$lo <= 0 || $hi <= $lo} { error "probe: bad transition range [fmt $lo] .. [fmt $hi] s" }
    if {$top eq ""} { set top [expr {[round_sig_down [expr {$hi / (1.0 + $range_slew_margin) / 1e-6}]] * 1e-6}] }
    set slews [slew_grid $lo $top]
    set tresp 0
    foreach w {1 2} {
        set r [expr {[lin [dict get $at d$w] $l5 $ca] + 2.0 * [lin [dict get $at t$w] $l5 $ca]}]
        if {$r > $tresp} { set tresp $r }
    }
    foreach v [list $slews $loads] {
        for {set k 1} {$k < [llength $v]} {incr k} {
            if {[lindex $v $k] <= [lindex $v [expr {$k-1}]]} { error "index values not increasing after rounding: $v" }
        }
    }
    dict create slews $slews loads $loads cin $cin tresp $tresp lo $lo hi $hi
}

# Bounds of the slew index from the step probe's output transitions (one per arc of the basis
# cell, at load index 1 in TR_L1 and at load index 5 in TR_L5): the bottom is the smallest at load
# index 1, the top estimate hi the largest at load index 5 x the specification's
# 8.7.max_slew_over_transition.  Returns {lo hi}.
proc ::eflab::char::slew_bounds {tr_l1 tr_l5} {
    list [minof $tr_l1] [expr {[spec 8.7.max_slew_over_transition] * [maxof $tr_l5]}]
}

# 5 slew index values from LO to TOP (s), spaced geometrically, 2 significant digits; the top is
# TOP itself (choose_ranges probes that value).
proc ::eflab::char::slew_grid {lo top} {
    if {$lo <= 0 || $top <= $lo} { error "slew range [fmt $lo] .. [fmt $top] s: the top is not above the bottom" }
    set slews {}
    for {set k 0} {$k < 4} {incr k} {
        set s [expr {$lo * pow($top / $lo, $k / 4.0)}]
        lappend slews [expr {[round_sig [expr {$s / 1e-6}]] * 1e-6}]
    }
    lappend slews $top
    return $slews
}

# Round down to N significant digits (deterministic: through a %e string).
proc ::eflab::char::round_sig_down {x {n 2}} {
    if {!($x > 0)} { error "round_sig_down: $x is not above zero" }
    set q [expr {pow(10, int(floor(log10($x))) - ($n - 1))}]
    set m [expr {floor($x / $q * (1 + 1e-12))}]
    return [expr {double([format %.[expr {$n-1}]e [expr {$m * $q}]])}]
}

# Hold after each ramp of a table transient at slew SLEW (s) with index values IDX: the ramp plus
# hold_mult x t_resp, 2 significant digits (the time grid, and so the near-zero internal energies,
# some 1e-3 fJ, does not move with the probe's last digits).
proc ::eflab::char::table_hold {idx slew} {
    variable hold_mult
    round_sig [expr {$slew / 0.6 + $hold_mult * [dict get $idx tresp]}] 2
}

# Range probe deck: the table transient of the basis cell's ARC at the top slew of IDX, with the
# loads of load indices 1 and 5 only (same ramp, hold and time step as the table's deck).
proc ::eflab::char::range_deck {cell netlist info corner opts arc idx} {
    variable tmax_div
    set slews [dict get $idx slews]
    set loads [dict get $idx loads]
    set top [lindex $slews end]
    tran_deck $cell $netlist $info $corner $opts $arc $top [list [lindex $loads 0] [lindex $loads end]] \
        [table_hold $idx $top] [expr {[lindex $slews 0] / $tmax_div}]
}

# Verdict on one top-slew candidate TOP (s).  DELAYS: dict label -> delay at load index 1 (s);
# TRANS: dict label -> output transition (s), both from the range probe at TOP.  Kept when the
# smallest delay is at least range_delay_margin x TOP and TOP x (1 + range_slew_margin) is at most
# 8.7.max_slew_over_transition x the largest transition.  Returns {ok detail}.
proc ::eflab::char::range_verdict {top delays trans} {
    variable range_delay_margin
    variable range_slew_margin
    if {![dict size $delays] || ![dict size $trans]} { error "range verdict: no delay or no transition" }
    set dmin [minof [dict values $delays]]
    set tmax [maxof [dict values $trans]]
    dict for {k v} $delays { if {$v == $dmin} { set dlab $k; break } }
    dict for {k v} $trans { if {$v == $tmax} { set tlab $k; break } }
    set ratio [spec 8.7.max_slew_over_transition]
    set why {}
    if {$dmin < $range_delay_margin * $top} {
        lappend why "smallest delay [fmt [expr {$dmin / 1e-6}]] us ($dlab) below [fmt $range_delay_margin] x the slew"
    }
    if {$top * (1.0 + $range_slew_margin) > $ratio * $tmax} {
        lappend why "slew above [fmt $ratio] x the largest transition [fmt [expr {$tmax / 1e-6}]] us ($tlab) / (1 + [fmt $range_slew_margin])"
    }
    set d "slew [fmt [expr {$top / 1e-6}]] us: smallest delay [fmt [expr {$dmin / 1e-6}]] us ($dlab), largest transition [fmt [expr {$tmax / 1e-6}]] us ($tlab)"
    if {[llength $why]} { return [list 0 "$d: [join $why {; }]"] }
    list 1 $d
}

# The index values of each corner (EFLAB specification, §8.7).  PLAN: dict corner name -> dict
#   corner (corner dict) opts (options) pres (probe_deck results) dir (run folder)
#   cell netlist info arc (the basis cell, its netlist, cellinfo and arcs: a list of arc dicts)
# The first candidate for the top slew comes from index_values; each candidate is probed
# (range_deck, every arc of the basis cell; the corners side by side) and judged by range_verdict;
# a rejected one is followed by range_shrink x it, rounded down to 2 significant digits, at most
# range_probes candidates per corner.  Only the basis cell is probed, so that a library of any
# set of cells carries the same index values.  Returns dict corner name -> index values
# (index_values) with probes: a list of {top ok detail}, one per candidate (top in us), and
# probe_tmax: the largest output transition of the kept candidate's runs (s).  An error when a
# corner has no kept candidate.
proc ::eflab::char::choose_ranges {plan} {
    variable range_probes
    variable range_shrink
    set idx [dict create]
    set log [dict create]
    dict for {cn p} $plan {
        dict set idx $cn [index_values [dict get $p pres] [dict get $p corner]]
        dict set log $cn {}
    }
    set todo [dict keys $plan]
    set done [dict create]
    for {set n 1} {$n <= $range_probes && [llength $todo]} {incr n} {
        set jobs {}
        set names [dict create]
        foreach cn $todo {
            set p [dict get $plan $cn]
            foreach arc [dict get $p arcs] {
                lassign [range_deck [dict get $p cell] [dict get $p netlist] [dict get $p info] [dict get $p corner] \
                    [dict get $p opts] $arc [dict get $idx $cn]] deck expect
                set jn $cn/range_[dict get $p cell]_[dict get $arc in]_[dict get $arc out]_p$n
                lappend jobs [dict create name $jn dir [dict get $p dir] deck $deck expect $expect]
                dict lappend names $cn [list $jn $arc]
            }
        }
        set res [run_jobs $jobs]
        set next {}
        foreach cn $todo {
            set i [dict get $idx $cn]
            set top [lindex [dict get $i slews] end]
            set loads [dict get $i loads]
            set neg [dict create]
            set dl [dict create]
            set tl [dict create]
            foreach jl [dict get $names $cn] {
                lassign $jl jn arc
                set r [dict get $res $jn]
                set a "[dict get $arc in] -> [dict get $arc out]"
                set n1 [expr {[dict get $arc sense] eq "negative_unate"}]
                foreach w {1 2} {
                    set od [expr {($w == 1) != $n1 ? "rise" : "fall"}]
                    dict set dl "$a cell_$od, load index 1" [getv $r d${w}_1]
                    foreach k {1 2} li {1 5} {
                        dict set tl "$a ${od}_transition, load index $li" [getv $r t${w}_$k]
                    }
                }
            }
            lassign [range_verdict $top $dl $tl] ok detail
            dict lappend log $cn [list [fmt [expr {$top / 1e-6}]] $ok $detail]
            if {$ok} {
                dict set done $cn [dict merge $i [dict create probes [dict get $log $cn] probe_tmax [maxof [dict values $tl]]]]
                continue
            }
            set nt [expr {[round_sig_down [expr {$top * $range_shrink / 1e-6}]] * 1e-6}]
            dict set idx $cn [index_values [dict get $plan $cn pres] [dict get $plan $cn corner] $nt]
            lappend next $cn
        }
        set todo $next
    }
    if {[llength $todo]} {
        set m {}
        foreach cn $todo { lappend m "$cn: [join [lmap x [dict get $log $cn] {lindex $x 2}] {; }]" }
        error "no top slew index value kept in $range_probes probe runs per corner (EFLAB specification, §8.7): [join $m { / }]"
    }
    return $done
}

# The ranges of EFLAB specification, §8.7 in a library about to be written (LIB as for
# liberty_text), judged on the figures as written (6 significant digits): no delay or transition
# entry below zero, and the largest slew index value at most 8.7.max_slew_over_transition x the
# largest output transition of the file (of the basis cell's range probe at the top slew, kept in
# the index values, when the file holds no logic cell).  An error names every negative entry by
# cell, arc, table, slew and load; nothing is to be written then.
proc ::eflab::char::check_ranges {lib} {
    variable units
    set idx [dict get $lib index]
    set slews [dict get $idx slews]
    set loads [dict get $idx loads]
    set ts [dict get $units time]
    set cs [dict get $units cap]
    set cname [dict get $lib corner name]
    regsub {^1} [dict get $units time_name] "" tn
    set bad {}
    set trans {}
    foreach c [dict get $lib cells] {
        if {[dict get $c kind] ne "logic"} continue
        foreach at [dict get $c arcs] {
            lassign $at arc tab
            foreach t {cell_rise cell_fall rise_transition fall_transition} {
                set r 0
                foreach row [dict get $tab $t] {
                    incr r
                    set k 0
                    foreach v $row {
                        incr k
                        set w [fmt $v]
                        if {$w < 0} {
                            lappend bad "[dict get $c name] arc [dict get $arc in] -> [dict get $arc out] $t at slew index $r\
                                ([fmt [expr {[lindex $slews $r-1] / $ts}]] $tn), load index $k\
                                ([fmt [expr {[lindex $loads $k-1] / $cs}]] [dict get $units cap_name]): $w"
                        }
                        if {[string match *_transition $t]} { lappend trans $w }
                    }
                }
            }
        }
    }
    if {[llength $bad]} {
        error "eflab_$cname: [llength $bad] delay or transition entr[expr {[llength $bad] == 1 ? "y" : "ies"}] below zero\
            (EFLAB specification, §8.7), not written: [join $bad {; }]"
    }
    set top [fmt [expr {[maxof $slews] / $ts}]]
    if {[llength $trans]} {
        set tmax [maxof $trans]
        set from "the largest output transition of the file"
    } else {
        if {![dict exists $idx probes] || ![llength [dict get $idx probes]] || ![dict exists $idx probe_tmax]} {
            error "eflab_$cname: no output transition in the file and no range probe: the slew range of §8.7 cannot be judged"
        }
        set tmax [fmt [expr {[dict get $idx probe_tmax] / $ts}]]
        set from "the largest output transition of the basis cell's range probe (no logic cell in the file)"
    }
    set ratio [spec 8.7.max_slew_over_transition]
    if {$top > $ratio * $tmax} {
        error "eflab_$cname: largest slew index $top $tn is above [fmt $ratio] x $from, $tmax\
            (EFLAB specification, §8.7), not written"
    }
    return [list $top $tmax]
}

# Internal-power entries below zero in one table (EFLAB specification, §8.7: each is reported with
# its size against the table's largest entry).  ROWS: the table's rows of numbers.  Returns dict
# count (entries below zero) n (entries) lowest (the lowest entry) at {row col} (from 1) largest
# (the largest entry).
proc ::eflab::char::below_zero {rows} {
    set all {}
    set count 0
    foreach row $rows { foreach v $row { lappend all $v; if {$v < 0} { incr count } } }
    if {![llength $all]} { error "below_zero: empty table" }
    set lo [minof $all]
    set at {}
    set r 0
    foreach row $rows {
        incr r
        set k 0
        foreach v $row { incr k; if {$at eq "" && $v == $lo} { set at [list $r $k] } }
    }
    dict create count $count n [llength $all] lowest $lo at $at largest [maxof $all]
}

# ---------------------------------------------------------------- table arithmetic

# Tables of one arc from the 5 transient results (one per slew) and the cell's DC results.
# Returns dict cell_rise cell_fall rise_transition fall_transition rise_power fall_power:
# each a 5x5 list of lists [slew][load] in Liberty units; cap_rise cap_fall (F) from slew index 3,
# load index 3; and currents: the currents these figures rest on (EFLAB specification, §4.4), a
# list of {figure name value_A analysis}: per window the VPWR current of its settled parts and
# the mean input current over it (tran).
# SIS: the slew index of each result (default 1..5, all of them).
proc ::eflab::char::arc_tables {arc info corner loads tranres timings dcres {sis {1 2 3 4 5}}} {
    variable units
    variable settle_v
    variable settle_i
    variable thr
    set vdd [dict get $corner vdd]
    set neg [expr {[dict get $arc sense] eq "negative_unate"}]
    set out [dict get $arc out]
    set in [dict get $arc in]
    # DC state index of the arc's input low/high with its side values.
    set inputs [dict get $info inputs]
    set stlist [states $inputs]
    foreach v {0 1} {
        set a [dict merge [dict get $arc side] [dict create $in $v]]
        set idx -1
        set k 0
        foreach st $stlist {
            set same 1
            foreach p $inputs { if {[dict get $st $p] != [dict get $a $p]} { set same 0 } }
            if {$same} { set idx $k }
            incr k
        }
        set sidx($v) $idx
    }
    set T [dict create]
    foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power currents} { dict set T $name {} }
    if {[llength $sis] != [llength $tranres] || [llength $timings] != [llength $tranres]} {
        error "arc_tables: [llength $tranres] results, [llength $timings] timings, [llength $sis] slew indices"
    }
    foreach res $tranres tm $timings si $sis {
        set rows [dict create]
        for {set k 1} {$k <= [llength $loads]} {incr k} {
            set cl [lindex $loads [expr {$k-1}]]
            foreach w {1 2} ts [list [dict get $tm t1] [dict get $tm t2]] te [list [dict get $tm t2] [dict get $tm tstop]] {
                # initial and final input state of window w: input low then high (w=1), or the reverse
                set s0 $sidx([expr {$w == 1 ? 0 : 1}])
                set s $sidx([expr {$w == 1 ? 1 : 0}])
                # the copy's VPWR current (negative: it supplies) settled in the initial and the
                # final state of the window, read in the same run (is<w>, is<w+1>): the VPWR
                # source's round-off (about 1e-18 A at 0.20 V, bench/lib/simopts.tcl) differs from
                # copy to copy and from the DC run, and cancels only against the copy's own reading.
                # Each must lie within settle_i of the DC run's VPWR current of its state.
                set idc0 [getv $res is${w}_$k]
                set idc [getv $res is[expr {$w + 1}]_$k]
                foreach {ix st where} [list $idc0 $s0 "initial" $idc $s "final"] {
                    set ir [getv $dcres s${st}_idd]
                    if {abs($ix - $ir) > $settle_i * abs($ir)} {
                        error "slew index $si load index $k window $w: the VPWR current [fmt $ix] A of the $where state is not settled to its DC value [fmt $ir] A (within [fmt [expr {100 * $settle_i}]] %)"
                    }
                }
                set iin [getv $dcres s${s}_iin_$in]
                set iin0 [getv $dcres s${s0}_iin_$in]
                set vdc [getv $dcres s${s}_v_$out]
                set outdir [expr {($w == 1) != $neg ? "rise" : "fall"}]
                # settling: at the integration end and at the window end, the output lies within
                # settle_v x VDD of its DC level; the integration end lies inside the window.
                set tend [getv $res te${w}_$k]
                if {$tend > $te} {
                    error "slew index $si load index $k window $w: integration end [fmt $tend] s lies past the window end [fmt $te] s (hold too short)"
                }
                foreach {vn where} [list vt "the integration end" ve "the window end"] {
                    set vx [getv $res ${vn}${w}_$k]
                    if {abs($vx - $vdc) > $settle_v * $vdd} {
                        error "slew index $si load index $k window $w: output [fmt $vx] V at $where is not settled to its DC level [fmt $vdc] V"
                    }
                }
                set ve [getv $res ve${w}_$k]
                set dly [expr {[getv $res d${w}_$k] / [dict get $units time]}]
                set trn [expr {[getv $res t${w}_$k] / [dict get $units time]}]
                # Reference: the initial state's settled VPWR current up to the output's 50 %
                # crossing, the final state's after it, up to the integration end.
                set t50 [expr {$ts + [dict get $tm ramp] * [dict get $thr in] / 100.0 + [getv $res d${w}_$k]}]
                set t50 [expr {min(max($t50, $ts), $tend)}]
                set dta [expr {$t50 - $ts}]
                set dtb [expr {$tend - $t50}]
                # charges: ngspice's i(v) is positive into the source's + terminal.
                set qdd [expr {-[getv $res q${w}_$k] + $idc0 * $dta + $idc * $dtb}]
                # what the energy rests on: the VPWR current in the window's settled parts, in its
                # initial and final state (the smaller; the mean over the window is no measure:
                # there the output's edge returns charge to VPWR through its capacitance and the
                # net can come near zero); the pin capacitance on the input source's mean current
                # over the window.
                dict lappend T currents [list "${outdir}_power\[$si,$k\]" "VPWR current in the window's settled parts" \
                    [expr {min(abs($idc0), abs($idc))}] tran] \
                    [list "pin capacitance (slew $si, load $k)" "mean input current over the window" \
                    [expr {[getv $res qi${w}_$k] / ($tend - $ts)}] tran]
                set e [expr {$vdd * $qdd}]
                if {$outdir eq "rise"} {
                    set dv [expr {[getv $res vt${w}_$k] - [getv $res vs${w}_$k]}]
                    set e [expr {$e - $cl * $vdd * $dv}]
                }
                set e [expr {$e / [dict get $units energy]}]
                dict set rows cell_$outdir $k $dly
                dict set rows ${outdir}_transition $k $trn
                dict set rows ${outdir}_power $k $e
                if {$si == 3 && $k == 3} {
                    set q [expr {-([getv $res qi${w}_$k] - $iin0 * $dta - $iin * $dtb)}]
                    dict set T cap_[expr {$w == 1 ? "rise" : "fall"}] [expr {abs($q) / $vdd}]
                }
            }
        }
        foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            set row {}
            for {set k 1} {$k <= [llength $loads]} {incr k} { lappend row [dict get $rows $name $k] }
            dict lappend T $name $row
        }
    }
    return $T
}

# ---------------------------------------------------------------- Liberty writer

proc ::eflab::char::lib_list {vals scale} {
    set s {}
    foreach v $vals { lappend s [fmt [expr {$v / $scale}]] }
    return "\"[join $s {, }]\""
}

proc ::eflab::char::lib_table {ind name template tab} {
    set rows {}
    foreach r $tab {
        set s {}
        foreach v $r { lappend s [fmt $v] }
        lappend rows "\"[join $s {, }]\""
    }
    set l {}
    lappend l "${ind}$name ($template) \{"
    lappend l "${ind}    values ([join $rows ", \\\n${ind}            "]) ;"
    lappend l "${ind}\}"
    join $l \n
}

# The top-slew candidates of index values IDX for the Liberty header: "120 rejected, 84 kept"
# (the measured figures stay out of the file: they vary in their last digits between runs).
proc ::eflab::char::range_probe_text {idx} {
    if {![dict exists $idx probes]} { return "none recorded" }
    join [lmap p [dict get $idx probes] {expr {"[lindex $p 0] [expr {[lindex $p 1] ? "kept" : "rejected"}]"}}] ", "
}

# Write the Liberty text of one corner.  LIB: dict
#   corner (corner dict) index (dict slews loads cin tresp) cells (ordered list of cell dicts)
# each cell dict: name kind area, and for logic: inputs outputs functions leak (state-> W)
#   caps (pin -> {rise fall} F) arcs (list of {arc tables})
proc ::eflab::char::liberty_text {lib} {
    variable units
    variable thr
    variable basis
    set corner [dict get $lib corner]
    set cname [dict get $corner name]
    set vdd [dict get $corner vdd]
    set idx [dict get $lib index]
    set slews [dict get $idx slews]
    set loads [dict get $idx loads]
    set ts [dict get $units time]
    set cs [dict get $units cap]
    set L {}
    lappend L "/* eflab_$cname -- EFLAB standard cells, [dict get $corner model] at [dict get $corner temp] C, VDD [fmt $vdd] V."
    lappend L " * Generated by bench/char/char.tcl (EFLAB specification, 8.5 and 8.7); do not edit by hand."
    set o [dict get $lib options]
    lappend L " * ngspice on each cell's RC-extracted netlist, sky130A combined models; options (bench/lib/simopts.tcl, EFLAB"
    lappend L " * specification, 4.4): DC runs .options [optstring [dict get $o dc]],"
    lappend L " * transients .options [optstring [dict get $o tran]]; every leakage current and the supply"
    lappend L " * current of every window's settled parts is at least [spec 4.4.abstol_below_current] x the abstol (and gmin x VDD) of its analysis."
    lappend L " * Index values from a probe of $basis at this corner: loads = Cin x {[join $::eflab::char::load_mult {, }]} with"
    lappend L " * Cin = [fmt [expr {[dict get $idx cin] / $cs}]] ff; slews geometric from the faster output transition at load index 1 (step"
    lappend L " * input) to the top slew, 2 significant digits.  Top slew (EFLAB specification, 8.7): the first kept of at most"
    lappend L " * $::eflab::char::range_probes candidates, from [fmt [spec 8.7.max_slew_over_transition]] x the slower output transition at load index 5 (step input) / [fmt [expr {1 + $::eflab::char::range_slew_margin}]]"
    lappend L " * down by x [fmt $::eflab::char::range_shrink], rounded down; kept when, in $basis's table transient at that slew and load indices 1 and 5,"
    lappend L " * every delay at load index 1 is at least [fmt $::eflab::char::range_delay_margin] x the slew and the slew x [fmt [expr {1 + $::eflab::char::range_slew_margin}]] is at most [fmt [spec 8.7.max_slew_over_transition]] x the"
    lappend L " * largest output transition.  Candidates (us): [range_probe_text $idx]."
    lappend L " * Delay 50 % to 50 %, transition 20 % to 80 %."
    lappend L " * Internal energy: VDD x the charge drawn from the supply rails VPWR and VPB (one source; VGND and VNB are"
    lappend L " * not integrated) from the input edge to $::eflab::char::settle_k output transitions after the later of the output's"
    lappend L " * 50 % crossing and the input ramp's end, less that source's settled current in the same run over the same time"
    lappend L " * (initial state up to the output's 50 % crossing, final state after), less C_load VDD dV_out on a rising output; the input"
    lappend L " * pin's charge is not included (it is the pin capacitance's) and the load's switching energy is left to"
    lappend L " * the timer.  Pin capacitance: input charge over the same window / VDD at slew index 3, load index 3;"
    lappend L " * capacitance = mean of rise and fall.  Leakage: VDD x the DC current of the cell read on its ground"
    lappend L " * side (VGND and VNB), output unloaded. */"
    lappend L "library (eflab_$cname) \{"
    lappend L "    technology (cmos) ;"
    lappend L "    delay_model : table_lookup ;"
    lappend L "    revision : 1 ;"
    lappend L "    time_unit : \"[dict get $units time_name]\" ;"
    lappend L "    voltage_unit : \"1V\" ;"
    lappend L "    current_unit : \"1uA\" ;"
    lappend L "    pulling_resistance_unit : \"1kohm\" ;"
    lappend L "    leakage_power_unit : \"[dict get $units leak_name]\" ;"
    lappend L "    capacitive_load_unit (1, [dict get $units cap_name]) ;"
    lappend L "    nom_process : 1 ;"
    lappend L "    nom_temperature : [fmt [dict get $corner temp]] ;"
    lappend L "    nom_voltage : [fmt $vdd] ;"
    lappend L "    voltage_map (VPWR, [fmt $vdd]) ;"
    lappend L "    voltage_map (VPB, [fmt $vdd]) ;"
    lappend L "    voltage_map (VGND, 0) ;"
    lappend L "    voltage_map (VNB, 0) ;"
    lappend L "    operating_conditions ($cname) \{"
    lappend L "        process : 1 ;"
    lappend L "        temperature : [fmt [dict get $corner temp]] ;"
    lappend L "        voltage : [fmt $vdd] ;"
    lappend L "    \}"
    lappend L "    default_operating_conditions : $cname ;"
    foreach d {rise fall} {
        lappend L "    input_threshold_pct_$d : [dict get $thr in] ;"
        lappend L "    output_threshold_pct_$d : [dict get $thr out] ;"
        lappend L "    slew_lower_threshold_pct_$d : [dict get $thr slew_lo] ;"
        lappend L "    slew_upper_threshold_pct_$d : [dict get $thr slew_hi] ;"
    }
    lappend L "    slew_derate_from_library : 1 ;"
    lappend L "    default_cell_leakage_power : 0 ;"
    lappend L "    default_fanout_load : 1 ;"
    lappend L "    default_inout_pin_cap : 0 ;"
    lappend L "    default_input_pin_cap : 0 ;"
    lappend L "    default_output_pin_cap : 0 ;"
    lappend L "    default_leakage_power_density : 0 ;"
    lappend L "    default_max_transition : [fmt [expr {[maxof $slews] / $ts}]] ;"
    lappend L "    lu_table_template (eflab_delay_5x5) \{"
    lappend L "        variable_1 : input_net_transition ;"
    lappend L "        variable_2 : total_output_net_capacitance ;"
    lappend L "        index_1 ([lib_list $slews $ts]) ;"
    lappend L "        index_2 ([lib_list $loads $cs]) ;"
    lappend L "    \}"
    lappend L "    power_lut_template (eflab_energy_5x5) \{"
    lappend L "        variable_1 : input_transition_time ;"
    lappend L "        variable_2 : total_output_net_capacitance ;"
    lappend L "        index_1 ([lib_list $slews $ts]) ;"
    lappend L "        index_2 ([lib_list $loads $cs]) ;"
    lappend L "    \}"
    set maxtr [fmt [expr {[maxof $slews] / $ts}]]
    set maxcap [fmt [expr {[maxof $loads] / $cs}]]
    foreach c [dict get $lib cells] {
        set name [dict get $c name]
        set kind [dict get $c kind]
        lappend L "    cell ($name) \{"
        lappend L "        area : [fmt [dict get $c area]] ;"
        if {$kind ne "logic"} {
            lappend L "        dont_touch : true ;"
            lappend L "        dont_use : true ;"
            lappend L "        cell_leakage_power : 0 ;"
        }
        if {$kind eq "logic"} {
            set lk [dict get $c leak]
            set sum 0.0
            dict for {w p} $lk { set sum [expr {$sum + $p}] }
            lappend L "        cell_leakage_power : [fmt [expr {$sum / [dict size $lk] / [dict get $units leak]}]] ;"
            dict for {w p} $lk {
                lappend L "        leakage_power () \{"
                lappend L "            when : \"$w\" ;"
                lappend L "            value : [fmt [expr {$p / [dict get $units leak]}]] ;"
                lappend L "            related_pg_pin : VPWR ;"
                lappend L "        \}"
            }
        }
        lappend L "        pg_pin (VGND) \{"
        lappend L "            pg_type : primary_ground ;"
        lappend L "            voltage_name : VGND ;"
        lappend L "        \}"
        lappend L "        pg_pin (VNB) \{"
        lappend L "            pg_type : pwell ;"
        lappend L "            physical_connection : device_layer ;"
        lappend L "            voltage_name : VNB ;"
        lappend L "        \}"
        lappend L "        pg_pin (VPB) \{"
        lappend L "            pg_type : nwell ;"
        lappend L "            physical_connection : device_layer ;"
        lappend L "            voltage_name : VPB ;"
        lappend L "        \}"
        lappend L "        pg_pin (VPWR) \{"
        lappend L "            pg_type : primary_power ;"
        lappend L "            voltage_name : VPWR ;"
        lappend L "        \}"
        if {$kind eq "logic"} {
            foreach p [dict get $c inputs] {
                lassign [dict get $c caps $p] cr cf
                lappend L "        pin ($p) \{"
                lappend L "            direction : input ;"
                lappend L "            capacitance : [fmt [expr {($cr + $cf) / 2.0 / $cs}]] ;"
                lappend L "            rise_capacitance : [fmt [expr {$cr / $cs}]] ;"
                lappend L "            fall_capacitance : [fmt [expr {$cf / $cs}]] ;"
                lappend L "            max_transition : $maxtr ;"
                lappend L "            related_power_pin : VPWR ;"
                lappend L "            related_ground_pin : VGND ;"
                lappend L "        \}"
            }
            foreach o [dict get $c outputs] {
                lappend L "        pin ($o) \{"
                lappend L "            direction : output ;"
                lappend L "            function : \"[liberty_function [dict get $c functions $o]]\" ;"
                lappend L "            max_capacitance : $maxcap ;"
                lappend L "            max_transition : $maxtr ;"
                lappend L "            related_power_pin : VPWR ;"
                lappend L "            related_ground_pin : VGND ;"
                lappend L "            power_down_function : \"(!VPWR + VGND)\" ;"
                foreach at [dict get $c arcs] {
                    lassign $at arc tab
                    if {[dict get $arc out] ne $o} continue
                    lappend L "            timing () \{"
                    lappend L "                related_pin : \"[dict get $arc in]\" ;"
                    lappend L "                timing_sense : [dict get $arc sense] ;"
                    lappend L "                timing_type : combinational ;"
                    foreach t {cell_rise cell_fall rise_transition fall_transition} {
                        lappend L [lib_table "                " $t eflab_delay_5x5 [dict get $tab $t]]
                    }
                    lappend L "            \}"
                }
                foreach at [dict get $c arcs] {
                    lassign $at arc tab
                    if {[dict get $arc out] ne $o} continue
                    lappend L "            internal_power () \{"
                    lappend L "                related_pin : \"[dict get $arc in]\" ;"
                    lappend L "                related_pg_pin : VPWR ;"
                    foreach t {rise_power fall_power} {
                        lappend L [lib_table "                " $t eflab_energy_5x5 [dict get $tab $t]]
                    }
                    lappend L "            \}"
                }
                lappend L "        \}"
            }
        }
        lappend L "    \}"
    }
    lappend L "\}"
    return [join $L \n]\n
}

# ---------------------------------------------------------------- accuracy (EFLAB specification, §4.4)

# Judge one figure of the accuracy check (EFLAB specification, §4.4): the bench library's judge
# (::eflab::simopts::judge), under this name.
interp alias {} ::eflab::char::accuracy_judge {} ::eflab::simopts::judge
