# EFLAB kit comparison (EFLAB specification, §6.3): deck writers for the FO4 and ring benches,
# a strict parser of ngspice's control-mode output, the figures derived from the measures,
# and the table writer/reader and markdown report writer.  Pure Tcl (tclsh); the driver is
# compare/compare.tcl and the extraction is compare/extract.tcl (inside Magic).
#
# Every proc that finds a problem raises a Tcl error whose message names it.

namespace eval ::cmp {
    # Settings of the spine run.  Values from the EFLAB specification: 0.20 V design supply
    # (§4.1); typical = tt 25 C, slow = ss -40 C (§4.2); fan-out 4 (§6.3); 29-stage ring (§9.1);
    # simulator options as §4.4 and the project rules (gmin 1e-18 <= 1e-15).
    #  probe_h_s   half-period of the probe run that finds the delays (and the DC levels)
    #  k_start     final half-period = k * the larger |delay| ...
    #  k_factor    ... multiplied by k_factor when the run was not settled ...
    #  k_tries     ... at most k_tries final runs, then the comparison fails.
    #  settle_v_frac  settled: |v(Y) - DC level| <= settle_v_frac * VDD at the end of each half
    #  settle_i_frac  and |I(DUT supply) - DC current| <= settle_i_frac * |DC current| + abstol_a
    #                 (the simulator resolves a current no better than its abstol).
    #  ring_rise_a/b  ring frequency over the rising VDD/2 crossings a..b of one ring node
    #  ring_tstop_est ring run length in units of the estimate 29*(|tpLH|+|tpHL|) from FO4
    #  abstol_a    the ngspice abstol in A: currents below 10 x abstol are marked in the report
    #  pair        the EFLAB cell, its .mag in the repository, the kit cell (§6.3)
    #  timeout_s   time limit of one Magic or ngspice run (a run cut off fails the comparison)
    variable settings [dict create \
        pair {eflab__inv_1 labs/inv/eflab__inv_1.mag sky130_fd_sc_hd__inv_1} \
        vdd 0.20 \
        corners {typical {tt 25} slow {ss -40}} \
        fanout 4 stages 29 \
        options "gmin=1e-18 abstol=1e-17 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear" \
        abstol_a 1e-17 \
        probe_h_s 1000.0 \
        k_start 20.0 k_factor 4.0 k_tries 3 \
        settle_v_frac 0.01 settle_i_frac 0.05 \
        ring_rise_a 3 ring_rise_b 11 ring_tstop_est 12.0 \
        timeout_s 240]
    # Columns of build/compare/compare.tsv.  A figure is a number, or "noswing" where the
    # cell's DC output level at that input state does not pass VDD/2 (then no 50 % crossing
    # exists); every other cell of the table must be a number.
    variable columns {cell corner process temp_c vdd_v area_um2 width_um height_um
        tplh_s tphl_s e_cycle_j e_dyn_j half_period_s leak_in0_w leak_in1_w leak_avg_w
        y_in0_v y_in1_v ring_f_hz ring_swing_v}
    # Ports every compared inverter must have (names as in the kit and EFLAB layouts).
    variable ports {A Y VGND VPWR VNB VPB}
}

# ---------------------------------------------------------------- numbers

proc ::cmp::is_number {s} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s]
}

proc ::cmp::number {s what} {
    if {![is_number $s]} { error "non-numeric value '$s' for $what" }
    set v [expr {double($s)}]
    if {$v != $v || abs($v) > 1e300} { error "non-finite value '$s' for $what" }
    return $v
}

proc ::cmp::g {x} { return [format %.6g $x] }
# Times in a deck: ten digits, so that edges and measure points computed from h line up.
proc ::cmp::gt {x} { return [format %.10g $x] }

# ---------------------------------------------------------------- netlist

# The port list of ".subckt CELL ..." in TEXT (continuation lines joined).  Errors when the
# subckt is absent or its ports are not exactly the inverter's ports.
proc ::cmp::subckt_ports {text cell} {
    variable ports
    set text [regsub -all {\n\+} $text " "]
    if {![regexp -line -nocase "^\\.subckt\\s+[string map {. \\.} $cell]\\s+(.*)\$" $text -> plist]} {
        error "netlist has no .subckt $cell"
    }
    set plist [regexp -all -inline {\S+} $plist]
    if {[lsort $plist] ne [lsort $ports]} {
        error ".subckt $cell has ports {$plist}, expected the set {$ports}"
    }
    return $plist
}

# Devices of the extracted netlist: sorted list of "model w=.. l=.." (one per transistor).
proc ::cmp::devices {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+)\s.*\mw=(\S+)\s+l=(\S+)} $line -> m w l]} {
            lappend out "$m w=$w l=$l"
        }
    }
    return [lsort $out]
}

# Capacitors of the extracted netlist, order- and name-independent: sorted "n1 n2 value".
proc ::cmp::caps {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^C\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b v]} {
            lappend out "[lsort [list $a $b]] $v"
        }
    }
    return [lsort $out]
}

# A copy of an extracted netlist in a fixed order, so that runs are repeatable (Magic's
# `gds read` path lists the capacitors in a different order from run to run, and the
# simulator's round-off follows the element order): transistor lines sorted; capacitor lines
# with their two nodes sorted, sorted, renumbered C0, C1, ...  Any line other than comments,
# blank lines, the .subckt/.ends of CELL, transistors and capacitors is refused.
proc ::cmp::normalize_netlist {text cell} {
    set text [regsub -all {\n\+} $text " "]
    set head {}; set xs {}; set cs {}; set sub ""; set ends 0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)\s} $line -> c]} {
            if {$c ne $cell || $sub ne ""} { error "netlist: unexpected .subckt $c" }
            set sub $line; continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set ends 1; continue }
        if {$ends || $sub eq ""} { error "netlist: line outside .subckt $cell: $line" }
        if {[regexp -nocase {^X\S+\s+(.*)$} $line -> rest]} { lappend xs $rest; continue }
        if {[regexp -nocase {^C\S+\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> a b v]} {
            lappend cs "[join [lsort [list $a $b]] { }] $v"; continue
        }
        error "netlist: unexpected line: $line"
    }
    if {$sub eq "" || !$ends} { error "netlist has no complete .subckt $cell" }
    set out "* $cell: extracted netlist, elements in a fixed order (EFLAB compare)\n$sub\n"
    set i 0
    foreach x [lsort $xs] { append out "X$i $x\n"; incr i }
    set i 0
    foreach c [lsort $cs] { append out "C$i $c\n"; incr i }
    append out ".ends\n"
    return $out
}

# One instance line; CONN maps port name -> node.
proc ::cmp::inst {name cell ports conn} {
    set l $name
    foreach p $ports {
        if {![dict exists $conn $p]} { error "instance $name: port $p not connected" }
        lappend l [dict get $conn $p]
    }
    lappend l $cell
    return [join $l " "]
}

proc ::cmp::header {title cfg} {
    set l {}
    lappend l "* $title"
    lappend l ".lib [dict get $cfg lib] [dict get $cfg process]"
    lappend l ".temp [dict get $cfg temp]"
    lappend l ".options [dict get $cfg options]"
    lappend l ".options noinit noacct"
    lappend l ".include [dict get $cfg netlist]"
    return $l
}

# ---------------------------------------------------------------- FO4 deck

# cfg keys: cell netlist ports lib process temp vdd options fanout h tr tstep dc(0|1)
# The FO4 bench (EFLAB specification, §6.3): source vin -> driver xdrv (same cell, loaded by
# the DUT and fanout-1 more copies, so the DUT sees an FO4-shaped edge) -> DUT xdut (own supply
# vdut, loaded by fanout copies).  A separate copy xlk with its own supply vlk and its input on
# the ideal source gives the leakage at both input states in the DC sweep.
# Input: low until h, then a square wave of period 2h (edges at h, 2h, 3h, ...).
# Returns {deck expect} where expect lists the measure names.
proc ::cmp::fo4_deck {cfg} {
    set cell [dict get $cfg cell]; set ports [dict get $cfg ports]
    set vdd [dict get $cfg vdd]; set vh [g [expr {$vdd / 2.0}]]
    set h [dict get $cfg h]; set tr [dict get $cfg tr]; set fo [dict get $cfg fanout]
    set l [header "EFLAB compare FO4 bench: $cell [dict get $cfg process] [dict get $cfg temp] C [g $vdd] V" $cfg]
    lappend l "vdd vdd 0 [g $vdd]" "vdut vdut 0 [g $vdd]" "vlk vlk 0 [g $vdd]"
    lappend l "vin in 0 pulse(0 [g $vdd] [gt $h] [gt $tr] [gt $tr] [gt [expr {$h - $tr}]] [gt [expr {2.0 * $h}]])"
    set sup {VGND 0 VNB 0 VPWR vdd VPB vdd}
    lappend l [inst xdrv $cell $ports [dict merge $sup {A in Y a}]]
    for {set k 1} {$k < $fo} {incr k} {
        lappend l [inst xs$k $cell $ports [dict merge $sup [list A a Y s$k]]]
    }
    lappend l [inst xdut $cell $ports {A a Y y VGND 0 VNB 0 VPWR vdut VPB vdut}]
    for {set k 1} {$k <= $fo} {incr k} {
        lappend l [inst xl$k $cell $ports [dict merge $sup [list A y Y o$k]]]
    }
    lappend l [inst xlk $cell $ports {A in Y ylk VGND 0 VNB 0 VPWR vlk VPB vlk}]
    lappend l ".control" "set numdgt=10" "echo cmp-begin"
    set expect {}
    if {[dict get $cfg dc]} {
        lappend l "dc vin 0 [g $vdd] [g $vdd]"
        foreach {n v at} [list lk0 i(vlk) 0 lk1 i(vlk) $vdd yk0 v(ylk) 0 yk1 v(ylk) $vdd \
                              fi0 i(vdut) 0 fi1 i(vdut) $vdd fy0 v(y) 0 fy1 v(y) $vdd] {
            lappend l "meas dc $n find $v at=[g $at]"
            lappend expect $n
        }
    }
    set t2 [gt [expr {2.0 * $h}]]; set t3 [gt [expr {3.0 * $h}]]; set t4 [gt [expr {4.0 * $h}]]
    lappend l "tran [gt [dict get $cfg tstep]] $t4"
    # Edge at 2h: in falls, a rises, y falls (tpHL).  Edge at 3h: in rises, a falls, y rises.
    lappend l "meas tran tphl trig v(a) val=$vh rise=1 td=$t2 targ v(y) val=$vh fall=1 td=$t2"
    lappend l "meas tran tplh trig v(a) val=$vh fall=1 td=$t3 targ v(y) val=$vh rise=1 td=$t3"
    lappend expect tphl tplh
    if {!([dict exists $cfg probe] && [dict get $cfg probe])} {
        # One full input cycle, from h/100 before the edge at 2h to h/100 before the edge at
        # 4h, and the levels at h/100 before each of the edges at 2h, 3h and 4h (the end of
        # each half).
        set d [expr {$h / 100.0}]
        foreach k {2 3 4} { set e$k [gt [expr {$k * $h - $d}]] }
        lappend l "meas tran q integ i(vdut) from=$e2 to=$e4"
        foreach {n v t} [list sy2 v(y) $e2 si2 i(vdut) $e2 sy3 v(y) $e3 si3 i(vdut) $e3 \
                              sy4 v(y) $e4 si4 i(vdut) $e4] {
            lappend l "meas tran $n find $v at=$t"
        }
        lappend expect q sy2 si2 sy3 si3 sy4 si4
    }
    lappend l "echo cmp-end" ".endc" ".end"
    return [list [join $l \n]\n $expect]
}

# ---------------------------------------------------------------- ring deck

# cfg keys: cell netlist ports lib process temp vdd options stages tstep tstop rise_a rise_b
# Ring of STAGES copies: stage k drives r(k+1), the last drives r0.  Initial condition: r(k)
# at VDD for even k, 0 for odd k, which leaves stage STAGES-1 (even) inconsistent with r0, so the
# ring starts.  Frequency from the rising VDD/2 crossings rise_a .. rise_b of r0.
proc ::cmp::ring_deck {cfg} {
    set cell [dict get $cfg cell]; set ports [dict get $cfg ports]
    set vdd [dict get $cfg vdd]; set vh [g [expr {$vdd / 2.0}]]
    set n [dict get $cfg stages]
    if {$n < 3 || $n % 2 == 0} { error "ring needs an odd number of stages >= 3, got $n" }
    set l [header "EFLAB compare ring: $n x $cell [dict get $cfg process] [dict get $cfg temp] C [g $vdd] V" $cfg]
    lappend l "vdd vdd 0 [g $vdd]"
    set ic {}
    for {set k 0} {$k < $n} {incr k} {
        set nx [expr {($k + 1) % $n}]
        lappend l [inst xr$k $cell $ports [list A r$k Y r$nx VGND 0 VNB 0 VPWR vdd VPB vdd]]
        lappend ic "v(r$k)=[expr {$k % 2 ? 0 : [g $vdd]}]"
    }
    lappend l ".ic [join $ic { }]"
    set tstop [dict get $cfg tstop]
    lappend l ".control" "set numdgt=10" "echo cmp-begin"
    lappend l "tran [gt [dict get $cfg tstep]] [gt $tstop]"
    lappend l "meas tran ta when v(r0)=$vh rise=[dict get $cfg rise_a]"
    lappend l "meas tran tb when v(r0)=$vh rise=[dict get $cfg rise_b]"
    lappend l "meas tran rmax max v(r0) from=[gt [expr {$tstop / 2.0}]] to=[gt $tstop]"
    lappend l "meas tran rmin min v(r0) from=[gt [expr {$tstop / 2.0}]] to=[gt $tstop]"
    lappend l "echo cmp-end" ".endc" ".end"
    return [list [join $l \n]\n {ta tb rmax rmin}]
}

# ---------------------------------------------------------------- parser

# Lines ngspice 45 prints in a control-mode batch run that carry no result and no fault.
proc ::cmp::benign_line {line} {
    foreach re {
        {^\s*$}
        {^Note: Compatibility modes selected:[ a-z]*$}
        {(?i)^circuit: \* eflab compare }
        {^option SCALE: Scale is set to [-+0-9.eE]+ for instance and model parameters$}
        {^Doing analysis at TEMP = [-0-9.]+ and TNOM = [-0-9.]+$}
        {^Using SPARSE [0-9.]+ as Direct Linear Solver$}
        {^\s*Reference value\s*:\s*[-+0-9.eE]+\s*$}
        {^No\. of Data Rows\s*:\s*[0-9]+\s*$}
        {^Note: Simulation executed from \.control section\s*$}
        {^Note: Starting dynamic gmin stepping$}
        {^Note: Starting true gmin stepping$}
        {^Note: Starting source stepping$}
        {^Note: Transient op started$}
        {^cmp-begin$}
    } {
        if {[regexp $re $line]} { return 1 }
    }
    return 0
}

# Parse the output TEXT of a deck.  Returns a dict name -> number, or name -> "failed" for a
# measure ngspice reported as failed (the caller decides; see ::cmp::need).  Errors on: a
# missing begin or end marker, an error/warning line that is not a failed measure or the
# gmin/source-stepping fallback that ended in "Transient op finished successfully", any
# unparsed line, a non-numeric value, a repeated name, and any name of EXPECT not reported.
proc ::cmp::parse {text expect} {
    set out [dict create]
    set began 0; set ended 0; set stepping 0
    set n 0
    # ngspice ends progress lines with a carriage return only.
    foreach line [split [string map {\r \n} $text] \n] {
        incr n
        if {$ended} {
            if {[benign_line $line]} continue
            error "ngspice output line $n after the end marker: $line"
        }
        if {$line eq "cmp-begin"} { set began 1; continue }
        if {$line eq "cmp-end"} {
            if {!$began} { error "ngspice output: end marker without begin marker" }
            if {$stepping} { error "ngspice output: op-point stepping failed and the transient op did not finish" }
            set ended 1; continue
        }
        if {[regexp {^Warning: (Dynamic gmin|True gmin|source) stepping failed$} $line]} {
            set stepping 1; continue
        }
        if {$line eq "Note: Transient op finished successfully"} {
            if {!$stepping} { error "ngspice output line $n: transient op without a stepping failure" }
            set stepping 0; continue
        }
        if {[regexp {^Error: measure\s+(\S+)\s} $line -> name]} {
            dict set out [string tolower $name] failed; continue
        }
        if {[regexp {^\s*meas\s+\S+\s+(\S+)\s.*\sfailed!\s*$} $line -> name]} {
            dict set out [string tolower $name] failed; continue
        }
        if {[benign_line $line]} continue
        if {[regexp -nocase {\m(error|fatal|fail|failed|abort|aborted|singular|warning|cannot|can't|could not|not found|unknown|too small|no convergence|timestep)\M} $line]} {
            error "ngspice reported a fault at line $n: $line"
        }
        if {[regexp {^(\w+)\s+=\s+(\S+)(\s+(targ|from|at)=\s*\S+(\s+(trig|to)=\s*\S+)?)?\s*$} $line -> name val]} {
            set name [string tolower $name]
            if {[dict exists $out $name] && [dict get $out $name] ne "failed"} {
                error "ngspice output line $n: $name reported twice"
            }
            if {[dict exists $out $name]} continue
            dict set out $name [number $val "$name (line $n)"]
            continue
        }
        error "unparsed ngspice output line $n: $line"
    }
    if {!$began} { error "ngspice output has no begin marker (deck not run)" }
    if {!$ended} { error "ngspice output has no end marker (run cut short)" }
    foreach e $expect {
        if {![dict exists $out $e]} { error "ngspice output lacks measure $e" }
    }
    return $out
}

# The number of measure NAME in parsed dict M; a failed or missing measure is an error.
proc ::cmp::need {m name} {
    if {![dict exists $m $name]} { error "measure $name missing" }
    set v [dict get $m $name]
    if {$v eq "failed"} { error "measure $name failed" }
    return $v
}

# ---------------------------------------------------------------- figures

# From the probe's DC measures (single cell, ideal input): does the output pass VDD/2 both
# ways?  1 when the output with input low is above VDD/2 and the output with input high is
# below it; 0 otherwise (then neither edge has a 50 % output crossing).
proc ::cmp::swing {m vdd} {
    set y0 [need $m yk0]; set y1 [need $m yk1]
    expr {$y0 > $vdd / 2.0 && $y1 < $vdd / 2.0}
}

# A delay from a parsed run: the number, or "noswing" when the DC levels show no 50 %
# crossing.  A failed measure where the DC levels show a swing is an error.
proc ::cmp::delay {m name swing} {
    if {!$swing} { return noswing }
    return [need $m $name]
}

# Settled at the end of a half-period?  y, i: values in the run; ydc, idc: the DC values.
proc ::cmp::settled {y ydc i idc vdd} {
    variable settings
    set dv [expr {abs($y - $ydc)}]
    set di [expr {abs($i - $idc)}]
    expr {$dv <= [dict get $settings settle_v_frac] * $vdd
          && $di <= [dict get $settings settle_i_frac] * abs($idc) + [dict get $settings abstol_a]}
}

# The final run's checks (at h/100 before the edges at 2h, 3h, 4h): the list of half-period ends that were not settled
# (empty when all three were).  pm: probe measures (DC); fm: final measures.
proc ::cmp::unsettled {pm fm vdd} {
    set bad {}
    # At 2h and 4h the input had been high (vin = VDD), at 3h low (vin = 0).
    foreach {t st} {2 1 3 0 4 1} {
        if {![settled [need $fm sy$t] [need $pm fy$st] [need $fm si$t] [need $pm fi$st] $vdd]} {
            lappend bad "${t}h"
        }
    }
    return $bad
}

# Energies from one full input cycle (2h-h/100 .. 4h-h/100, two output transitions), in J:
# e_cycle = VDD * |charge from the DUT supply| / 2;
# e_dyn   = VDD * (|charge| - h*(|I_dc,in high| + |I_dc,in low|)) / 2, the same less the DC
#           current of the FO4 circuit's DUT over each half.
proc ::cmp::energies {pm fm vdd h} {
    set q [expr {-[need $fm q]}]
    set ql [expr {-$h * ([need $pm fi0] + [need $pm fi1])}]
    list [expr {$vdd * $q / 2.0}] [expr {$vdd * ($q - $ql) / 2.0}]
}

# Leakage power of the single cell with ideal input, W: {input low, input high, average}.
proc ::cmp::leakage {pm vdd} {
    set p0 [expr {-$vdd * [need $pm lk0]}]
    set p1 [expr {-$vdd * [need $pm lk1]}]
    list $p0 $p1 [expr {($p0 + $p1) / 2.0}]
}

# Ring frequency from the measures: (rise_b - rise_a) periods between ta and tb.
proc ::cmp::ring_freq {m ra rb} {
    set ta [need $m ta]; set tb [need $m tb]
    if {$tb <= $ta} { error "ring crossings out of order: ta $ta tb $tb" }
    expr {($rb - $ra) / ($tb - $ta)}
}

# Half-period of the final run: k times the larger |delay| of the probe, rounded to 3
# significant digits (so that round-off in the probe does not move the final decks).
proc ::cmp::half_period {k tplh tphl} {
    set m [expr {max(abs([number $tplh tpLH]), abs([number $tphl tpHL]))}]
    if {$m <= 0} { error "zero delay" }
    expr {double([format %.3g [expr {$k * $m}]])}
}

# Area and size from a .mag's FIXED_BBOX (magscale 1 2: 0.005 um units).
proc ::cmp::mag_bbox_um {text} {
    if {![regexp -line {^magscale 1 2$} $text]} { error ".mag is not in magscale 1 2" }
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)\s*$} $text -> x0 y0 x1 y1]} {
        error ".mag has no FIXED_BBOX"
    }
    set w [expr {($x1 - $x0) * 0.005}]; set h [expr {($y1 - $y0) * 0.005}]
    if {$w <= 0 || $h <= 0} { error "empty FIXED_BBOX" }
    list [format %.3f $w] [format %.3f $h]
}

# SIZE W BY H of MACRO CELL in a LEF text.
proc ::cmp::lef_size_um {text cell} {
    set re "MACRO [string map {. \\.} $cell]\\s*\\n(.*?)\\nEND [string map {. \\.} $cell]\\s*\\n"
    if {![regexp $re $text -> body]} { error "LEF has no MACRO $cell" }
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} \n$body -> w h]} { error "MACRO $cell has no SIZE" }
    list [format %.3f $w] [format %.3f $h]
}

# ---------------------------------------------------------------- table

proc ::cmp::write_tsv {file rows} {
    variable columns
    set s "[join $columns \t]\n"
    foreach r $rows {
        set f {}
        foreach c $columns {
            if {![dict exists $r $c]} { error "row lacks $c" }
            lappend f [dict get $r $c]
        }
        append s "[join $f \t]\n"
    }
    file mkdir [file dirname $file]
    set h [open $file.tmp w]; puts -nonewline $h $s; close $h
    file rename -force $file.tmp $file
}

# Read and check build/compare/compare.tsv: the header must be the columns; every row must
# have every column; text columns non-empty; figures numbers (or "noswing" for the delay,
# energy and ring columns); the rows must cover each cell of CELLS at each corner of CORNERS.
proc ::cmp::read_tsv {text cells corners} {
    variable columns
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne [join $columns \t]} { error "compare table header is not: $columns" }
    set rows {}
    set n 1
    set swingcols {tplh_s tphl_s e_cycle_j e_dyn_j half_period_s ring_f_hz ring_swing_v}
    foreach line [lrange $lines 1 end] {
        incr n
        set f [split $line \t]
        if {[llength $f] != [llength $columns]} { error "compare table line $n: [llength $f] fields, expected [llength $columns]" }
        set r [dict create]
        foreach c $columns v $f {
            if {$c in {cell corner process}} {
                if {$v eq ""} { error "compare table line $n: empty $c" }
            } elseif {$v eq "noswing" && $c in $swingcols} {
            } else {
                number $v "$c (line $n)"
            }
            dict set r $c $v
        }
        set key [dict get $r cell],[dict get $r corner]
        if {[dict exists $rows $key]} { error "compare table line $n: $key twice" }
        dict set rows $key $r
    }
    foreach c $cells {
        foreach k $corners {
            if {![dict exists $rows $c,$k]} { error "compare table lacks $c at $k" }
        }
    }
    return $rows
}

# ---------------------------------------------------------------- report

# Engineering format with an SI prefix: 1.695e-4 s -> "169.5 us".
proc ::cmp::eng {v unit} {
    if {$v eq "noswing"} { return "no swing" }
    if {$v == 0} { return "0 $unit" }
    set e [expr {int(floor(log10(abs($v)) / 3.0)) * 3}]
    if {$e < -18} { set e -18 }
    if {$e > 12} { set e 12 }
    set p [dict get {-18 a -15 f -12 p -9 n -6 u -3 m 0 {} 3 k 6 M 9 G 12 T} $e]
    return "[format %.4g [expr {$v / pow(10, $e)}]] $p$unit"
}

# The commit of the tree that ran: the short hash of HEAD, marked when the tree has uncommitted
# changes; "not a git checkout" elsewhere.  The test that compares a regenerated report with
# reports/compare.md leaves this one line out.
namespace eval ::cmp { variable repo [file dirname [file dirname [file normalize [info script]]]] }
proc ::cmp::commit {} {
    set dir $::cmp::repo
    if {[catch {exec git -C $dir rev-parse --short HEAD 2>/dev/null} h]} { return "not a git checkout" }
    if {[catch {exec git -C $dir status --porcelain --untracked-files=no 2>/dev/null} st]} { set st "" }
    return [expr {[string trim $st] eq "" ? $h : "$h with uncommitted changes"}]
}

# Markdown report.  rows: dict from read_tsv; cells: {eflab kit} order; info: dict with
# keys extraction, kitsource, bench, notes (list), unmet.
proc ::cmp::report_md {rows cells corners info} {
    variable settings
    set abstol [dict get $settings abstol_a]
    set s "# Kit comparison: inverter (EFLAB specification, §6.3)\n\n"
    append s "Command: `make compare`\n\ncommit: [::cmp::commit]\n\n"
    append s "[dict get $info extraction]\n\n[dict get $info bench]\n\n"
    append s "| cell | corner | area | tpLH | tpHL | energy/transition (cycle/2) | dynamic energy/transition | half-period | leakage avg (in=0 / in=1) | 29-stage ring |\n"
    append s "|---|---|---|---|---|---|---|---|---|---|\n"
    set marked 0
    foreach k $corners {
        foreach c $cells {
            set r [dict get $rows $c,$k]
            set lk {}
            foreach col {leak_avg_w leak_in0_w leak_in1_w} {
                set v [dict get $r $col]
                set t [eng $v W]
                # The supply current behind this power is within ten times the simulator's abstol.
                if {abs($v) / [dict get $r vdd_v] < 10.0 * $abstol} { append t "\u00b9"; set marked 1 }
                lappend lk $t
            }
            append s "| $c | $k ([dict get $r process] [dict get $r temp_c] C, [dict get $r vdd_v] V) "
            append s "| [format %.4f [dict get $r area_um2]] um² ([dict get $r width_um] x [dict get $r height_um]) "
            append s "| [eng [dict get $r tplh_s] s] | [eng [dict get $r tphl_s] s] "
            append s "| [eng [dict get $r e_cycle_j] J] | [eng [dict get $r e_dyn_j] J] | [eng [dict get $r half_period_s] s] "
            append s "| [lindex $lk 0] ([lindex $lk 1] / [lindex $lk 2]) | [eng [dict get $r ring_f_hz] Hz] |\n"
        }
    }
    append s "\n"
    if {$marked} {
        append s "¹ supply current below 10 x the simulator's abstol ([g $abstol] A): the simulator resolves it to about abstol only.\n\n"
    }
    foreach n [dict get $info notes] { append s "- $n\n" }
    append s "\nNot done (row compare.eflab__inv_1 stays unmet): [dict get $info unmet]\n"
    return $s
}
