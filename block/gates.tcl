# EFLAB routed block: the judges of the block's gates (EFLAB specification §9.2, §9.3, §9.4).
# Plain Tcl, no tool calls: each proc reads a tool's report (or data) and returns
# {PASS|FAIL detail ?dict?}.  A report that is missing, truncated or unparsed is a FAIL.
# block/run.tcl calls them on the built block; tests/test_block.tcl on cases.
source [file join [file dirname [file normalize [info script]]] config.tcl]
namespace eval eflab::gate {}

proc eflab::gate::readfile {f} {
    if {![file exists $f]} { error "missing file $f" }
    set h [open $f]; set s [read $h]; close $h; return $s
}
# Run BODY (its `return` or last value is the result); a Tcl error becomes a FAIL with the message.
proc eflab::gate::guard {body} {
    set code [catch {uplevel 1 $body} r]
    if {$code == 1} { return [list FAIL "could not judge: [lindex [split $r \n] 0]"] }
    return $r
}

# ---- place and route -------------------------------------------------------------------------
# LOG: the openroad log; RPT: detailed_route -output_drc report.  The last
# "Number of violations = N" line of the log and the report's "violation type" entries must
# both be zero, and the flow must have finished ("block flow: done").
proc eflab::gate::route {log rpt} {
    guard {
        set s [readfile $log]
        set r [readfile $rpt]
        set ms [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $s]
        if {![llength $ms]} { return [list FAIL "no router violation count (DRT-0199) in $log"] }
        set nlog [lindex $ms end]
        if {![regexp -line {^block flow: done$} $s]} { return [list FAIL "the flow did not finish (no 'block flow: done' in $log)"] }
        set nrpt [regexp -all -line {^\s*violation type:} $r]
        if {$nlog != 0 || $nrpt != 0} {
            return [list FAIL "router violations: $nlog in the log, $nrpt in the report"]
        }
        list PASS "0 router violations"
    }
}

# SUMMARY: flow.summary of block/flow.tcl.  Every row of the core: a tap cell at each end, at
# most TAPMAX um between the left edges of consecutive tap cells, cells abutting with no gap
# (fill) and no overlap; the ring cells (eflab__inv_1) all placed: NINV of them.
proc eflab::gate::placement {summary tapmax ninv rowh {tap eflab__tap_1}} {
    guard {
        set s [readfile $summary]
        if {![regexp -line {^core (\S+) (\S+) (\S+) (\S+)$} $s -> cx0 cy0 cx1 cy1]} {
            return [list FAIL "no core line in $summary"]
        }
        set rows [dict create]
        set ninvs 0
        foreach line [split $s \n] {
            if {![string match "inst *" $line]} continue
            if {[llength $line] != 8} { return [list FAIL "unparsed line in $summary: $line"] }
            lassign $line - name master x0 y0 x1 y1 orient
            if {$master eq "eflab__inv_1"} { incr ninvs }
            set r [expr {round(($y0 - $cy0) / $rowh)}]
            if {abs($y0 - $cy0 - $r*$rowh) > 1e-6 || abs($y1 - $y0 - $rowh) > 1e-6} {
                return [list FAIL "$name is not on a row ($y0..$y1)"]
            }
            dict lappend rows $r [list $x0 $x1 $master $name]
        }
        if {$ninvs != $ninv} { return [list FAIL "$ninvs eflab__inv_1 placed, expected $ninv"] }
        set nrows [expr {round(($cy1 - $cy0) / $rowh)}]
        set worst 0.0
        for {set r 0} {$r < $nrows} {incr r} {
            if {![dict exists $rows $r]} { return [list FAIL "row $r is empty"] }
            set cells [lsort -real -index 0 [dict get $rows $r]]
            set x $cx0
            set taps {}
            foreach c $cells {
                lassign $c a b m nm
                if {abs($a - $x) > 1e-6} {
                    return [list FAIL "row $r: [expr {$a > $x ? "gap" : "overlap"}] at x = $x before $nm"]
                }
                set x $b
                if {$m eq $tap} { lappend taps $a }
            }
            if {abs($x - $cx1) > 1e-6} { return [list FAIL "row $r: gap at the right end, x = $x of $cx1"] }
            if {![llength $taps]} { return [list FAIL "row $r has no tap cell"] }
            set first [lindex $cells 0]; set last [lindex $cells end]
            if {[lindex $first 2] ne $tap} { return [list FAIL "row $r: no tap cell at the left end"] }
            if {[lindex $last 2] ne $tap} { return [list FAIL "row $r: no tap cell at the right end"] }
            for {set i 1} {$i < [llength $taps]} {incr i} {
                set d [expr {[lindex $taps $i] - [lindex $taps [expr {$i-1}]]}]
                if {$d > $worst} { set worst $d }
                if {$d > $tapmax + 1e-6} {
                    return [list FAIL "row $r: [format %.3f $d] um between tap cells at [lindex $taps [expr {$i-1}]] and [lindex $taps $i], limit $tapmax"]
                }
            }
        }
        list PASS "$nrows rows filled, taps at both row ends, largest tap distance [format %.2f $worst] um (limit $tapmax)"
    }
}

# ---- Magic DRC -------------------------------------------------------------------------------
# REPORT written by block/merge.tcl: "style S", "why <count> <message>" lines, "total N",
# "end".  Zero and the full style are required.
proc eflab::gate::magic_drc {report} {
    guard {
        set s [readfile $report]
        if {![regexp -line {^end$} $s]} { return [list FAIL "truncated Magic DRC report"] }
        if {![regexp -line {^style (\S+)$} $s -> style]} { return [list FAIL "no style line"] }
        if {$style ne "drc(full)"} { return [list FAIL "DRC style $style, expected drc(full)"] }
        if {![regexp -line {^total (\d+)$} $s -> total]} { return [list FAIL "no total line"] }
        set sum 0; set whys {}
        foreach line [split $s \n] {
            if {[regexp {^why (\d+) (.*)$} $line -> c m]} { incr sum $c; lappend whys "$m ($c)" ; continue }
            if {$line eq "" || [regexp {^(style|total|end|cell) } "$line "]} continue
            return [list FAIL "unparsed line in Magic DRC report: $line"]
        }
        if {$sum != $total} { return [list FAIL "Magic DRC report inconsistent: total $total, sum $sum"] }
        if {$total != 0} { return [list FAIL "Magic drc(full): $total error areas: [join $whys {; }]"] }
        list PASS "Magic drc(full): 0 errors"
    }
}

# ---- KLayout DRC -----------------------------------------------------------------------------
# LYRDB: the kit deck's report.  Categories must be listed, including one rule of each switched
# group (feol poly.1a, beol m1.1, offgrid nwell_OFFGRID); items (with multiplicity) must be zero.
proc eflab::gate::klayout_drc {lyrdb {need {poly.1a m1.1 nwell_OFFGRID}}} {
    guard {
        set s [readfile $lyrdb]
        if {![regexp {</report-database>\s*$} $s]} { return [list FAIL "truncated KLayout report"] }
        if {![regexp {<categories>(.*)</categories>} $s -> cats]} { return [list FAIL "no categories in the KLayout report"] }
        set names {}
        foreach {- n} [regexp -all -inline {<name>([^<]*)</name>} $cats] { lappend names $n }
        if {![llength $names]} { return [list FAIL "the KLayout report lists no category (rules did not run)"] }
        foreach n $need {
            if {$n ni $names} { return [list FAIL "the KLayout report has no category $n (rule group not run)"] }
        }
        if {![regexp {<items>(.*)</items>|<items/>} $s -> items]} { return [list FAIL "no items section in the KLayout report"] }
        set counts [dict create]
        set total 0
        foreach {- it} [regexp -all -inline {<item>(.*?)</item>} $items] {
            if {![regexp {<category>'?([^<']*)'?</category>} $it -> c]} { return [list FAIL "item without category"] }
            set m 1
            if {[regexp {<multiplicity>(\d+)</multiplicity>} $it -> mm]} { set m $mm }
            dict incr counts $c $m
            incr total $m
        }
        if {$total > 0} {
            set l {}
            foreach {c n} $counts { lappend l "$c $n" }
            return [list FAIL "KLayout deck: $total errors: [join $l {, }]"]
        }
        list PASS "KLayout deck: 0 errors in [llength $names] categories"
    }
}

# ---- LVS -------------------------------------------------------------------------------------
# OUT: netgen's report; JSON: its -json output.  A unique match with no property error, no pin
# mismatch, and empty badnets/badelements/properties in the last JSON record.
proc eflab::gate::lvs {out json} {
    guard {
        package require json
        set s [readfile $out]
        set finals [regexp -all -inline -line {^Final result:\s*(.*)$} $s]
        if {![llength $finals]} { return [list FAIL "no 'Final result' line in $out"] }
        if {![regexp -line {^Final result: Circuits match uniquely\.} $s]} {
            set l [lindex $finals end]
            return [list FAIL "netgen: [string trim $l]"]
        }
        foreach {pat why} {
            {Property errors were found} "property errors"
            {failed pin matching} "pin matching failed"
            {Netlists do not match} "netlists do not match"
            {\*\*Mismatch\*\*} "mismatch rows"
            {match uniquely with property errors} "property errors"
        } {
            if {[regexp $pat $s]} { return [list FAIL "netgen: $why"] }
        }
        set j [json::json2dict [readfile $json]]
        if {![llength $j]} { return [list FAIL "empty netgen JSON"] }
        set last [lindex $j end]
        foreach k {badnets badelements properties} {
            if {[dict exists $last $k] && [llength [dict get $last $k]]} {
                return [list FAIL "netgen JSON: $k not empty"]
            }
        }
        if {![dict exists $last pins]} { return [list FAIL "netgen JSON: no pins in the last record"] }
        lassign [dict get $last pins] p1 p2
        if {[lsort $p1] ne [lsort $p2]} { return [list FAIL "netgen JSON: pins differ: {$p1} vs {$p2}"] }
        list PASS "netgen: circuits match uniquely, pins [lsort $p1]"
    }
}

# ---- simulation ------------------------------------------------------------------------------
# Rising crossings of LEVEL in a waveform (lists of equal length, time increasing), linearly
# interpolated.
proc eflab::gate::crossings {ts vs level} {
    set r {}
    set n [llength $ts]
    for {set i 1} {$i < $n} {incr i} {
        set v0 [lindex $vs [expr {$i-1}]]; set v1 [lindex $vs $i]
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $ts [expr {$i-1}]]; set t1 [lindex $ts $i]
            lappend r [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return $r
}

# Oscillation and swing of one waveform (EFLAB specification §8.4, §9.3): discard SKIP periods
# (start-up), measure over the next NMEAS periods between rising VDD/2 crossings: frequency
# NMEAS / span; in each measured period the peak must reach (1 - frac) VDD and the trough
# frac VDD.  Returns {PASS|FAIL detail dict(freq_hz, periods, hi_worst, lo_worst, ncross)}.
proc eflab::gate::oscillation {ts vs vdd skip nmeas frac} {
    guard {
        if {[llength $ts] != [llength $vs] || [llength $ts] < 3} { return [list FAIL "no waveform data"] }
        set c [crossings $ts $vs [expr {$vdd / 2.0}]]
        set need [expr {$skip + $nmeas + 1}]
        set d [dict create ncross [llength $c]]
        if {[llength $c] < $need} {
            return [list FAIL "[llength $c] rising crossings of VDD/2, need $need ($skip start-up + $nmeas measured periods): does not oscillate long enough" $d]
        }
        set c [lrange $c $skip [expr {$skip + $nmeas}]]
        set t0 [lindex $c 0]; set t1 [lindex $c end]
        set f [expr {$nmeas / ($t1 - $t0)}]
        # per-period extremes
        set hiw ""; set low ""
        set k 0
        set n [llength $ts]
        for {set p 0} {$p < $nmeas} {incr p} {
            set a [lindex $c $p]; set b [lindex $c [expr {$p+1}]]
            set hi ""; set lo ""
            for {set i 0} {$i < $n} {incr i} {
                set t [lindex $ts $i]
                if {$t < $a} continue
                if {$t > $b} break
                set v [lindex $vs $i]
                if {$hi eq "" || $v > $hi} { set hi $v }
                if {$lo eq "" || $v < $lo} { set lo $v }
            }
            if {$hi eq ""} { return [list FAIL "no sample in period $p"] }
            if {$hiw eq "" || $hi < $hiw} { set hiw $hi }
            if {$low eq "" || $lo > $low} { set low $lo }
        }
        dict set d freq_hz $f
        dict set d periods $nmeas
        dict set d hi_worst $hiw
        dict set d lo_worst $low
        set hmin [expr {(1.0 - $frac) * $vdd}]
        set lmax [expr {$frac * $vdd}]
        set det [format "f = %.6g Hz over %d periods, lowest peak %.4f V (limit %.4f), highest trough %.4f V (limit %.4f)" \
            $f $nmeas $hiw $hmin $low $lmax]
        if {$hiw < $hmin || $low > $lmax} { return [list FAIL "swing: $det" $d] }
        list PASS $det $d
    }
}

# Charge delivered by a voltage source between T0 and T1 from its branch current IS at times TS
# (ngspice's sign: positive into the + terminal, so a source that supplies charge has a negative
# current): minus the trapezoidal integral, with the current interpolated linearly at T0 and T1.
# Error when [T0, T1] is not inside the samples.
proc eflab::gate::supply_charge {ts is t0 t1} {
    set n [llength $ts]
    if {$n != [llength $is] || $n < 2} { error "no current samples" }
    if {!($t0 < $t1)} { error "empty window $t0 .. $t1" }
    if {$t0 < [lindex $ts 0] || $t1 > [lindex $ts end]} { error "window $t0 .. $t1 outside the samples [lindex $ts 0] .. [lindex $ts end]" }
    set q 0.0
    for {set i 1} {$i < $n} {incr i} {
        set a [lindex $ts [expr {$i-1}]]; set b [lindex $ts $i]
        if {$b <= $t0} continue
        if {$a >= $t1} break
        if {$b < $a} { error "time not increasing at sample $i" }
        if {$b == $a} continue
        set ia [lindex $is [expr {$i-1}]]; set ib [lindex $is $i]
        set lo [expr {max($a, $t0)}]; set hi [expr {min($b, $t1)}]
        set il [expr {$ia + ($ib - $ia) * ($lo - $a) / ($b - $a)}]
        set ih [expr {$ia + ($ib - $ia) * ($hi - $a) / ($b - $a)}]
        set q [expr {$q + 0.5 * ($il + $ih) * ($hi - $lo)}]
    }
    expr {-$q}
}

# Energy per cycle of a ring (EFLAB specification §6.4(a)): over the periods that
# eflab::gate::oscillation measures (rising VDD/2 crossings SKIP to SKIP+NMEAS of the waveform
# TS/VS), VDD x the charge drawn from the supply (branch current IS at times TI) / NMEAS.
# Returns {PASS|FAIL detail dict(energy_per_cycle_j, charge_c, window_t0_s, window_t1_s,
# energy_periods)}; FAIL when there are too few crossings or the charge drawn is not positive.
proc eflab::gate::energy_per_cycle {ts vs ti is vdd skip nmeas} {
    guard {
        set c [crossings $ts $vs [expr {$vdd / 2.0}]]
        set need [expr {$skip + $nmeas + 1}]
        if {[llength $c] < $need} { return [list FAIL "[llength $c] rising crossings of VDD/2, need $need for the energy per cycle"] }
        set t0 [lindex $c $skip]; set t1 [lindex $c [expr {$skip + $nmeas}]]
        set q [supply_charge $ti $is $t0 $t1]
        if {!($q > 0)} { return [list FAIL [format "the supply delivered %.4g C over %d periods: no energy per cycle" $q $nmeas]] }
        set e [expr {$vdd * $q / $nmeas}]
        set d [dict create energy_per_cycle_j $e charge_c $q window_t0_s $t0 window_t1_s $t1 energy_periods $nmeas]
        list PASS [format "%.6g J per cycle (%.2f V x %.6g C from the ring's supply over %d periods, %.6g s .. %.6g s)" \
            $e $vdd $q $nmeas $t0 $t1] $d
    }
}

# Read an ngspice wrdata file of one vector: "t v" per line.  Error on an unparsed line.
proc eflab::gate::read_wrdata {file} {
    set ts {}; set vs {}
    set h [open $file]
    while {[gets $h line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            close $h; error "unparsed line in $file: $line"
        }
        lappend ts [lindex $line 0]; lappend vs [lindex $line 1]
    }
    close $h
    list $ts $vs
}

# ---- STA against simulation -------------------------------------------------------------------
# Relative difference of the simulated frequency and 1 / STA period: within TOL.
proc eflab::gate::sta_vs_sim {fsim psta tol} {
    guard {
        if {![string is double -strict $fsim] || $fsim <= 0} { return [list FAIL "no simulated frequency"] }
        if {![string is double -strict $psta] || $psta <= 0} { return [list FAIL "no STA period"] }
        set fsta [expr {1.0 / $psta}]
        set rel [expr {abs($fsim - $fsta) / $fsta}]
        set det [format "sim %.5g Hz, STA %.5g Hz (period %.5g s), difference %.1f %% (limit %.0f %%)" $fsim $fsta $psta [expr {100*$rel}] [expr {100*$tol}]]
        if {$rel > $tol} { return [list FAIL $det] }
        list PASS $det
    }
}

# A simulation that could not run or failed: write DIR/sim_CORNER.txt (status FAIL and DETAIL),
# the file block/run.tcl and block/figures.tcl read, when DIR and CORNER are known; print
# "WHO: DETAIL" on stderr and exit 1.  Used by block/sim.tcl and block/kitring.tcl.
proc eflab::gate::sim_fail {who dir corner detail} {
    if {$dir ne "" && $corner ne ""} {
        file mkdir $dir
        set h [open [file join $dir sim_$corner.txt] w]
        puts $h "status FAIL"; puts $h "detail [string map {\n { }} $detail]"; close $h
    }
    puts stderr "$who: $detail"; exit 1
}

# Read a "key value" file (block/sta.tcl output).
proc eflab::gate::read_kv {file} {
    set d [dict create]
    foreach line [split [readfile $file] \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+) (.*)$} $line -> k v]} { error "unparsed line in $file: $line" }
        dict set d $k $v
    }
    return $d
}

# ---- timing set-up ---------------------------------------------------------------------------
# Values set by the SDC text (block/ring29_inv.sdc): a dict of derate_early, derate_late,
# slew_index, load_pins; and whether the commands use them on all inputs / all outputs.
proc eflab::gate::sdc_values {sdcfile} {
    set s [readfile $sdcfile]
    set d [dict create]
    foreach {key var} {derate_early eflab_sdc_derate_early derate_late eflab_sdc_derate_late
                       slew_index eflab_sdc_slew_index load_pins eflab_sdc_load_pins} {
        set m [regexp -all -inline -line "^set $var\\s+(\\S+)\\s*$" $s]
        if {[llength $m] != 2} { error "the SDC sets $var [expr {[llength $m]/2}] times, expected once" }
        dict set d $key [lindex $m 1]
    }
    foreach {need why} {
        {^set_timing_derate -early \$eflab_sdc_derate_early\s*$} "early derate command"
        {^set_timing_derate -late\s+\$eflab_sdc_derate_late\s*$} "late derate command"
        {^set eflab_sdc_input_slew \[eflab_lib_slew \$eflab_sdc_slew_index\]\s*$} "input slew from the Liberty index"
        {^set_input_transition \$eflab_sdc_input_slew \[all_inputs\]\s*$} "input transition on all inputs"
        {^set eflab_sdc_load \[expr \{\$eflab_sdc_load_pins \* \[eflab_lib_pin_cap eflab__inv_1 A\]\}\]\s*$} "load from eflab__inv_1 A"
        {^set_load \$eflab_sdc_load \[all_outputs\]\s*$} "load on all outputs"
    } {
        if {![regexp -line $need $s]} { error "the SDC has no $why" }
    }
    return $d
}

# Compare the SDC values and the block's corner/RC pairs with the specification's values
# (SPEC: dict of eflab-spec.tcl).  Returns a list of mismatches (empty: equal).
proc eflab::gate::timing_setup_mismatches {sdcfile corners spec} {
    set bad {}
    if {[catch {sdc_values $sdcfile} d]} { return [list "SDC: $d"] }
    foreach {k sk} {derate_early 9.4.derate_early derate_late 9.4.derate_late
                    slew_index 9.4.input_slew_index load_pins 9.4.output_load_inv1_pins} {
        set a [dict get $d $k]; set b [dict get $spec $sk]
        if {![string is double -strict $a] || $a != $b} { lappend bad "$k: SDC $a, specification $b" }
    }
    set pairs [dict get $spec 4.3.corner_rc]
    set cmap [dict create]
    foreach {name tc} [dict get $spec 4.2.corners] { dict set cmap [lindex $tc 0] [lindex $tc 1] }
    if {![dict size $corners]} { lappend bad "no corner in the block configuration" }
    foreach {c v} $corners {
        lassign $v model temp rules lib
        if {![dict exists $pairs $model]} { lappend bad "$c: model corner $model not in §4.3"; continue }
        if {[dict get $pairs $model] ne $rules} { lappend bad "$c: RC rules $rules, specification [dict get $pairs $model]" }
        if {![dict exists $cmap $model] || [dict get $cmap $model] != $temp} { lappend bad "$c: temperature $temp for $model" }
    }
    return $bad
}

# The values the STA run applied (block/sta.tcl output dict KV) against the specification:
# derates, slew = the index-th Liberty slew, load = N x eflab__inv_1 A capacitance, the derates
# seen in the arrivals, and the corner's RC rules.
proc eflab::gate::timing_applied {kv spec model} {
    guard {
        set bad {}
        foreach k {sdc_derate_early sdc_derate_late sdc_slew_index sdc_input_slew lib_slew_index
                   sdc_load_pins sdc_load lib_inv1_a_cap late_ratio early_ratio rules} {
            if {![dict exists $kv $k]} { return [list FAIL "STA output has no $k"] }
        }
        set e [dict get $spec 9.4.derate_early]; set l [dict get $spec 9.4.derate_late]
        set si [dict get $spec 9.4.input_slew_index]; set lp [dict get $spec 9.4.output_load_inv1_pins]
        if {[dict get $kv sdc_derate_early] != $e} { lappend bad "early derate [dict get $kv sdc_derate_early] != $e" }
        if {[dict get $kv sdc_derate_late] != $l} { lappend bad "late derate [dict get $kv sdc_derate_late] != $l" }
        if {abs([dict get $kv late_ratio] - $l) > 1e-4} { lappend bad "late arrivals scaled by [dict get $kv late_ratio], not $l" }
        if {abs([dict get $kv early_ratio] - $e) > 1e-4} { lappend bad "early arrivals scaled by [dict get $kv early_ratio], not $e" }
        set idx [dict get $kv lib_slew_index]
        if {[llength $idx] < $si} { lappend bad "the Liberty tables have [llength $idx] slews" } elseif {
            [dict get $kv sdc_input_slew] != [lindex $idx [expr {$si-1}]]} {
            lappend bad "input slew [dict get $kv sdc_input_slew] != slew index $si ([lindex $idx [expr {$si-1}]])"
        }
        set want [expr {$lp * [dict get $kv lib_inv1_a_cap]}]
        if {abs([dict get $kv sdc_load] - $want) > 1e-9 * abs($want)} { lappend bad "load [dict get $kv sdc_load] != $lp x [dict get $kv lib_inv1_a_cap]" }
        set pairs [dict get $spec 4.3.corner_rc]
        if {![dict exists $pairs $model] || [dict get $pairs $model] ne [dict get $kv rules]} {
            lappend bad "RC rules [dict get $kv rules] for $model"
        }
        if {[llength $bad]} { return [list FAIL [join $bad {; }]] }
        list PASS "derates $e/$l applied (arrival ratios [format %.4f [dict get $kv early_ratio]]/[format %.4f [dict get $kv late_ratio]]), input slew [dict get $kv sdc_input_slew], load [dict get $kv sdc_load], rules [dict get $kv rules]"
    }
}
