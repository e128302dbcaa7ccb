# EFLAB kit comparison (EFLAB specification, §6.3): deck writers for the FO4 and ring benches,
# the figures derived from the measures, and the table writer/reader and markdown report writer.
# Pure Tcl (tclsh); the driver is compare/compare.tcl and the extraction is compare/extract.tcl
# (inside Magic).  The number reader, the subcircuit-port reader, the instance writer, the deck
# header, the strict parser of ngspice's output, the job runner, the simulator options per corner
# and the resolution check are the bench library's (bench/lib/bench.tcl).
#
# Every proc that finds a problem raises a Tcl error whose message names it.

namespace eval ::cmp {
    variable here [file dirname [file normalize [info script]]]
    variable repo [file dirname $here]
}
# The bench library: the per-corner simulator options (EFLAB specification, §4.4) and what the
# benches share, used here under their own names (imported, not copied).
source [file join $::cmp::repo bench lib bench.tcl]
namespace eval ::eflab::bench { namespace export is_number number inst }
namespace eval ::eflab::simopts { namespace export resolution_faults }
namespace eval ::cmp {
    namespace import ::eflab::bench::is_number ::eflab::bench::number ::eflab::bench::inst
    namespace import ::eflab::simopts::resolution_faults
}
# The number of measure NAME in a parsed result; a failed or missing measure is an error.
interp alias {} ::cmp::need {} ::eflab::bench::getv

# A value of the EFLAB specification (template/spec.tcl).
proc ::cmp::spec {key} { ::eflab::spec $key }

namespace eval ::cmp {
    # Settings of the bench.  From the EFLAB specification (read, not retyped): the supplies
    # (§4.1, 4.1.supplies_v), the design supply of the figure (4.1.design_supply_v), the corners
    # (§4.2, 4.2.corners), the fan-out (§6.3, 6.3.fanout), the ring's stages (§9.1,
    # 9.1.ring_stages), the lab cell (§6.1, 6.1.labs) and its kit twin (§6.3, 6.3.kit_pairs), the
    # limits of the figure (§6.4(b)) and of the current check (§4.4).  Simulator options per
    # corner: bench/lib/simopts.tcl.  The project's choices:
    #  lab         the lab whose cell is compared; its .mag is labs/<lab>/<cell>.mag
    #  probe_h_start  half-period of the first probe run, which finds the delays (and the DC
    #                 levels); its edges last 1/1000 of the half-period
    #  probe_h_factor ... multiplied by probe_h_factor for the next probe while a delay measure
    #                 failed or the half-period is shorter than probe_cover x the larger delay ...
    #  probe_tries    ... at most probe_tries probe runs, then the comparison fails.  (One probe
    #                 of 1000 s served every cell, supply and corner until the redrawn inverter:
    #                 at 0.60 V typical its tens-of-ns edges at t = 2000 s needed time steps of
    #                 5e-12 s, near the double-precision resolution of t, and ngspice stopped with
    #                 "Timestep too small".  A first probe of 1 us or 10 us stopped the same way
    #                 at its start for the kit cell at the slow corner, 0.40 V; 1 ms ran.)
    #  k_start     final half-period h = k * the larger |delay| ...
    #  k_factor    ... k multiplied by k_factor when the run was not settled ...
    #  edge_div    ... the ideal source's edges last the larger |delay| / edge_div ...
    #  delay_rel   ... and the delays that set h and the edges must agree with the delays the run
    #              measures within delay_rel (else the run is made again from its own delays) ...
    #  final_tries ... at most final_tries final runs per cell, supply and corner, then the
    #              comparison fails.
    #  settle_v_frac  settled: |v(Y) - DC level| <= settle_v_frac * VDD at the end of each half
    #  settle_i_frac  and |I(DUT supply) - DC current| <= settle_i_frac * |DC current| + abstol
    #                 (the simulator resolves a current no better than its abstol).
    #  ring_rise_a/b  ring frequency and energy over the rising VDD/2 crossings a..b of one node
    #  ring_tstop_max a ring run stops at its rising crossing b (ngspice's autostop on that
    #                 measure: the run length is a count of periods), or at ring_tstop_max x the
    #                 estimate stages * (|tpLH| + |tpHL|) from FO4 (a ring stage is loaded by one
    #                 copy, not four: the ring periods of the first full run were 1/2.3 to 1/2.9
    #                 of that estimate, so 30 estimates hold some 70 periods); a ring that has
    #                 not reached crossing b by then fails the comparison
    #  ring_steps  largest time step of a ring run: the period estimate / ring_steps
    #  timeout_s   time limit of one Magic or ngspice run (a run cut off fails the comparison)
    #  ngspice runs at once: the bench library's job runner (at most 3, one thread each)
    variable settings [dict create \
        lab inv \
        probe_h_start 1e-3 probe_h_factor 100.0 probe_tries 5 probe_cover 20.0 \
        k_start 20.0 k_factor 4.0 edge_div 50.0 delay_rel 0.10 final_tries 6 \
        settle_v_frac 0.01 settle_i_frac 0.05 \
        ring_rise_a 3 ring_rise_b 11 ring_tstop_max 30.0 \
        ring_steps 3000.0 \
        timeout_s 600]
    # The specification's values, read once.
    set ecell [dict get [spec 6.1.labs] [dict get $settings lab]]
    dict set settings pair [list $ecell labs/[dict get $settings lab]/$ecell.mag [dict get [spec 6.3.kit_pairs] $ecell]]
    dict set settings supplies [spec 4.1.supplies_v]
    dict set settings design_vdd [spec 4.1.design_supply_v]
    dict set settings corners [spec 4.2.corners]
    dict set settings fanout [spec 6.3.fanout]
    dict set settings stages [spec 9.1.ring_stages]
    dict set settings edp_ratio_max [spec 6.4.edp_ratio_max]
    dict set settings area_ratio_max [spec 6.4.area_ratio_max]
    dict set settings current_factor [spec 4.4.abstol_below_current]
    unset ecell
    # Columns of build/compare/compare.tsv, one row per cell, corner and supply.  A figure is a
    # number, or "noswing" where the cell's DC output levels do not pass VDD/2 (then no 50 %
    # crossing exists); imin_of names the figure and current of imin_a; every other cell of the
    # table must be a number.  imin_a is the current that a figure of the row rests on nearest
    # its limit (the smallest current / abstol of its analysis, imin_ratio).
    variable columns {cell corner process temp_c vdd_v area_um2 width_um height_um
        tplh_s tphl_s e_cycle_j e_dyn_j half_period_s edge_s leak_in0_w leak_in1_w leak_avg_w
        y_in0_v y_in1_v ring_f_hz ring_e_cycle_j ring_swing_v abstol_dc_a abstol_tran_a
        gmin_dc_s gmin_tran_s imin_a imin_ratio imin_of}
    # Figures that are "noswing" for a cell without swing.
    variable swingcols {tplh_s tphl_s e_cycle_j e_dyn_j half_period_s edge_s ring_f_hz ring_e_cycle_j ring_swing_v}
    # Ports every compared inverter must have (names as in the kit and EFLAB layouts).
    variable ports {A Y VGND VPWR VNB VPB}
}

# ---------------------------------------------------------------- numbers

proc ::cmp::g {x} { return [format %.6g $x] }
# Times in a deck: ten digits, so that edges and measure points computed from h line up.
proc ::cmp::gt {x} { return [format %.10g $x] }

# ---------------------------------------------------------------- netlist

# The port list of ".subckt CELL ..." in TEXT (the bench library's reader): an error when the
# subckt is absent or its ports are not exactly the inverter's ports.
proc ::cmp::subckt_ports {text cell} {
    variable ports
    ::eflab::bench::subckt_ports $text $cell $ports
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

# The first lines of a deck (the bench library's header): title, model library section,
# temperature, options, no initial-solution printout, the netlist.
proc ::cmp::header {title cfg} {
    ::eflab::bench::header [dict create title $title lib [dict get $cfg lib] model [dict get $cfg process] \
        temp [dict get $cfg temp] options [dict get $cfg options] more {{noinit noacct}} include [list [dict get $cfg netlist]]]
}

# ---------------------------------------------------------------- FO4 deck

# cfg keys: cell netlist ports lib process temp vdd options fanout h tr tstep dc(0|1) probe(0|1),
# and with dc: dc_option, tran_option (the control lines that set the DC sweep's and the
# transient's gmin and abstol; options holds the transient's)
# The FO4 bench (EFLAB specification, §6.3): source vin -> driver xdrv (same cell, loaded by
# the DUT and fanout-1 more copies, so the DUT sees an FO4-shaped edge) -> DUT xdut (own supply
# vdut, loaded by fanout copies).  A separate copy xlk with its own supply vlk and its input on
# the ideal source gives the leakage at both input states in the DC sweep.
# Input: low until h, then a square wave of period 2h (edges at h, 2h, 3h, ...), edges tr long.
# Every current and charge of the DUT and of xlk is read on the ground side, through 0 V sources
# (vdutg, vlkg) between the cell's VGND and VNB and ground: in a settled state the current into
# VPWR and VPB leaves by VGND and VNB, and over a full input cycle, from a settled state to the
# same state, so does the charge.  Read through the source at VDD instead, a current is computed
# from potentials near VDD, whose round-off through the models' 50 ohm body resistors is about
# 1e-18 A at 0.20 V: the kit inverter's leakage at the slow corner, about 1.7e-20 A, read as
# 1.7e-18 to 2.9e-18 A that way.
# Returns {deck expect} where expect lists the measure names.
proc ::cmp::fo4_deck {cfg} {
    set cell [dict get $cfg cell]; set ports [dict get $cfg ports]
    set vdd [dict get $cfg vdd]; set vh [g [expr {$vdd / 2.0}]]
    set h [dict get $cfg h]; set tr [dict get $cfg tr]; set fo [dict get $cfg fanout]
    if {!($tr > 0 && $tr < $h)} { error "FO4 deck: edge time $tr not within the half-period $h" }
    set l [header "EFLAB compare FO4 bench: $cell [dict get $cfg process] [dict get $cfg temp] C [g $vdd] V" $cfg]
    lappend l "vdd vdd 0 [g $vdd]" "vdut vdut 0 [g $vdd]" "vlk vlk 0 [g $vdd]" "vdutg gdut 0 0" "vlkg glk 0 0"
    lappend l "vin in 0 pulse(0 [g $vdd] [gt $h] [gt $tr] [gt $tr] [gt [expr {$h - $tr}]] [gt [expr {2.0 * $h}]])"
    set sup {VGND 0 VNB 0 VPWR vdd VPB vdd}
    lappend l [inst xdrv $cell $ports [dict merge $sup {A in Y a}]]
    for {set k 1} {$k < $fo} {incr k} {
        lappend l [inst xs$k $cell $ports [dict merge $sup [list A a Y s$k]]]
    }
    lappend l [inst xdut $cell $ports {A a Y y VGND gdut VNB gdut VPWR vdut VPB vdut}]
    for {set k 1} {$k <= $fo} {incr k} {
        lappend l [inst xl$k $cell $ports [dict merge $sup [list A y Y o$k]]]
    }
    lappend l [inst xlk $cell $ports {A in Y ylk VGND glk VNB glk VPWR vlk VPB vlk}]
    lappend l ".control" "set numdgt=10" "echo $::eflab::bench::begin"
    set expect {}
    if {[dict get $cfg dc]} {
        lappend l [dict get $cfg dc_option] "dc vin 0 [g $vdd] [g $vdd]"
        foreach {n v at} [list lk0 i(vlkg) 0 lk1 i(vlkg) $vdd yk0 v(ylk) 0 yk1 v(ylk) $vdd \
                              fi0 i(vdutg) 0 fi1 i(vdutg) $vdd fy0 v(y) 0 fy1 v(y) $vdd] {
            lappend l "meas dc $n find $v at=[g $at]"
            lappend expect $n
        }
        lappend l [dict get $cfg tran_option]
    }
    set t2 [gt [expr {2.0 * $h}]]; set t3 [gt [expr {3.0 * $h}]]; set t4 [gt [expr {4.0 * $h}]]
    lappend l "tran [gt [dict get $cfg tstep]] $t4"
    # Edge at 2h: in falls, a rises, y falls (tpHL).  Edge at 3h: in rises, a falls, y rises.
    lappend l "meas tran tphl trig v(a) val=$vh rise=1 td=$t2 targ v(y) val=$vh fall=1 td=$t2"
    lappend l "meas tran tplh trig v(a) val=$vh fall=1 td=$t3 targ v(y) val=$vh rise=1 td=$t3"
    lappend expect tphl tplh
    if {!([dict exists $cfg probe] && [dict get $cfg probe])} {
        # One full input cycle, from h/100 before the edge at 2h to h/100 before the edge at
        # 4h (its charge), and the levels and currents at h/100 before each of the edges at
        # 2h, 3h and 4h (the end of each half).
        set d [expr {$h / 100.0}]
        foreach k {2 3 4} { set e$k [gt [expr {$k * $h - $d}]] }
        lappend l "meas tran q integ i(vdutg) from=$e2 to=$e4"
        foreach {n v t} [list sy2 v(y) $e2 si2 i(vdutg) $e2 sy3 v(y) $e3 si3 i(vdutg) $e3 \
                              sy4 v(y) $e4 si4 i(vdutg) $e4] {
            lappend l "meas tran $n find $v at=$t"
        }
        lappend expect q sy2 si2 sy3 si3 sy4 si4
    }
    lappend l "echo $::eflab::bench::end" ".endc" ".end"
    return [list [join $l \n]\n $expect]
}

# ---------------------------------------------------------------- ring deck

# cfg keys: cell netlist ports lib process temp vdd options stages tstep tstop rise_a rise_b
# Ring of STAGES copies on one supply vdd, their VGND and VNB on node gr, tied to ground by the 0 V
# source vgr through which the supply charge is read (the ground side, as in the FO4 deck: over
# whole periods the charge into VPWR and VPB leaves by VGND and VNB; read at VDD it carried the
# round-off of the models' body resistors: for the kit inverter at the slow corner and 0.40 V
# the charge of 8 periods read at VDD moved 22 % between abstol 1e-19 and 1e-21, read on the
# ground side 0.03 %).  Stage k drives r(k+1), the last drives r0.  Initial
# condition: r(k) at VDD for even k, 0 for odd k, which leaves stage STAGES-1 (even) inconsistent
# with r0, so the ring starts; it runs until crossing rise_b of r0 (or tstop).  Frequency from the rising VDD/2 crossings rise_a .. rise_b of r0,
# and the supply charge (qr, for the energy per cycle) and the swing of r0 between them.
proc ::cmp::ring_deck {cfg} {
    set cell [dict get $cfg cell]; set ports [dict get $cfg ports]
    set vdd [dict get $cfg vdd]; set vh [g [expr {$vdd / 2.0}]]
    set n [dict get $cfg stages]
    if {$n < 3 || $n % 2 == 0} { error "ring needs an odd number of stages >= 3, got $n" }
    set l [header "EFLAB compare ring: $n x $cell [dict get $cfg process] [dict get $cfg temp] C [g $vdd] V" $cfg]
    # The run stops once the netlist's measure tend (crossing rise_b) is found.
    lappend l ".options autostop" ".meas tran tend when v(r0)=$vh rise=[dict get $cfg rise_b]"
    lappend l "vdd vdd 0 [g $vdd]" "vgr gr 0 0"
    set ic {}
    for {set k 0} {$k < $n} {incr k} {
        set nx [expr {($k + 1) % $n}]
        lappend l [inst xr$k $cell $ports [list A r$k Y r$nx VGND gr VNB gr VPWR vdd VPB vdd]]
        lappend ic "v(r$k)=[expr {$k % 2 ? 0 : [g $vdd]}]"
    }
    lappend l ".ic [join $ic { }]"
    set tstop [dict get $cfg tstop]
    lappend l ".control" "set numdgt=10" "echo $::eflab::bench::begin"
    lappend l "tran [gt [dict get $cfg tstep]] [gt $tstop]"
    lappend l "meas tran ta when v(r0)=$vh rise=[dict get $cfg rise_a]"
    lappend l "meas tran tb when v(r0)=$vh rise=[dict get $cfg rise_b]"
    lappend l "meas tran qr integ i(vgr) from=\$&ta to=\$&tb"
    lappend l "meas tran rmax max v(r0) from=\$&ta to=\$&tb"
    lappend l "meas tran rmin min v(r0) from=\$&ta to=\$&tb"
    # quit: without it ngspice evaluates the netlist's measure once more after the block
    lappend l "echo $::eflab::bench::end" "quit" ".endc" ".end"
    return [list [join $l \n]\n {ta tb qr rmax rmin}]
}

# ---------------------------------------------------------------- parser

# Parse the output TEXT of a deck with the bench library's strict parser in the comparison's
# dialect: a measure ngspice reports as failed is returned as "failed" (the caller judges it:
# ::cmp::need refuses it, a cell without swing has no crossing), and the transient-op fall-back
# after failed op-point stepping counts as a completed method.  Errors name the fault.
proc ::cmp::parse {text expect} {
    ::eflab::bench::parse $text $expect -failed mark -tranop accept
}

# ---------------------------------------------------------------- figures

# From the probe's DC measures (single cell, ideal input): does the output pass VDD/2 both
# ways?  1 when the output with input low is above VDD/2 and the output with input high is
# below it; 0 otherwise (then neither edge has a 50 % output crossing).
proc ::cmp::swing {m vdd} {
    set y0 [need $m yk0]; set y1 [need $m yk1]
    expr {$y0 > $vdd / 2.0 && $y1 < $vdd / 2.0}
}

# Is the probe run too short?  1 when the cell swings (DC) and a delay measure failed or the
# half-period H is shorter than COVER x the larger |delay|; 0 otherwise (a cell with no swing has
# no delay to cover).
proc ::cmp::probe_short {m swing h cover} {
    if {!$swing} { return 0 }
    foreach n {tplh tphl} {
        if {![dict exists $m $n] || [dict get $m $n] eq "failed"} { return 1 }
    }
    expr {$h < $cover * max(abs([dict get $m tplh]), abs([dict get $m tphl]))}
}

# A delay from a parsed run: the number, or "noswing" when the DC levels show no 50 %
# crossing.  A failed measure where the DC levels show a swing is an error.
proc ::cmp::delay {m name swing} {
    if {!$swing} { return noswing }
    return [need $m $name]
}

# Settled at the end of a half-period?  y, i: values in the run; ydc, idc: the DC values;
# abstol: the corner's simulator abstol (A).
proc ::cmp::settled {y ydc i idc vdd abstol} {
    variable settings
    set dv [expr {abs($y - $ydc)}]
    set di [expr {abs($i - $idc)}]
    expr {$dv <= [dict get $settings settle_v_frac] * $vdd
          && $di <= [dict get $settings settle_i_frac] * abs($idc) + $abstol}
}

# The final run's checks (at h/100 before the edges at 2h, 3h, 4h): the list of half-period ends that were not settled
# (empty when all three were).  pm: probe measures (DC); fm: final measures.
proc ::cmp::unsettled {pm fm vdd abstol} {
    set bad {}
    # At 2h and 4h the input had been high (vin = VDD), at 3h low (vin = 0).
    foreach {t st} {2 1 3 0 4 1} {
        if {![settled [need $fm sy$t] [need $pm fy$st] [need $fm si$t] [need $pm fi$st] $vdd $abstol]} {
            lappend bad "${t}h"
        }
    }
    return $bad
}

# Energies from one full input cycle (2h-h/100 .. 4h-h/100, two output transitions), in J:
# e_cycle = VDD * the DUT's supply charge over the cycle / 2 (q, read on the ground side);
# e_dyn   = VDD * (charge - h*(I_dc,in high + I_dc,in low)) / 2, the same less the DC current of
#           the FO4 circuit's DUT over each half (fi0, fi1, read on the ground side).
proc ::cmp::energies {pm fm vdd h} {
    set q [need $fm q]
    set ql [expr {$h * ([need $pm fi0] + [need $pm fi1])}]
    list [expr {$vdd * $q / 2.0}] [expr {$vdd * ($q - $ql) / 2.0}]
}

# Leakage power of the single cell with ideal input, W: {input low, input high, average}
# (lk0, lk1: its DC supply current read on the ground side, positive).
proc ::cmp::leakage {pm vdd} {
    set p0 [expr {$vdd * [need $pm lk0]}]
    set p1 [expr {$vdd * [need $pm lk1]}]
    list $p0 $p1 [expr {($p0 + $p1) / 2.0}]
}

# Ring frequency from the measures: (rise_b - rise_a) periods between ta and tb.
proc ::cmp::ring_freq {m ra rb} {
    set ta [need $m ta]; set tb [need $m tb]
    if {$tb <= $ta} { error "ring crossings out of order: ta $ta tb $tb" }
    expr {($rb - $ra) / ($tb - $ta)}
}

# Ring energy per cycle, J: VDD x the supply charge between crossings rise_a and rise_b
# (measure qr, read on the ground side) / the number of periods between them.  Also the mean
# supply current over those periods (the current this figure rests on).  Returns {energy current}.
proc ::cmp::ring_energy {m vdd ra rb} {
    set ta [need $m ta]; set tb [need $m tb]
    if {$tb <= $ta} { error "ring crossings out of order: ta $ta tb $tb" }
    set q [need $m qr]
    if {$q <= 0} { error "ring supply charge [g $q] C over periods $ra..$rb is not positive" }
    list [expr {$vdd * $q / ($rb - $ra)}] [expr {$q / ($tb - $ta)}]
}

# Half-period of the final run: k times the larger |delay|, rounded to 3 significant digits
# (so that round-off in the probe does not move the final decks).
proc ::cmp::half_period {k tplh tphl} {
    set m [expr {max(abs([number $tplh tpLH]), abs([number $tphl tpHL]))}]
    if {$m <= 0} { error "zero delay" }
    expr {double([format %.3g [expr {$k * $m}]])}
}

# Edge time of the final run's ideal source: the larger |delay| / div, 3 significant digits.
proc ::cmp::edge_time {div tplh tphl} {
    set m [expr {max(abs([number $tplh tpLH]), abs([number $tphl tpHL]))}]
    if {$m <= 0} { error "zero delay" }
    expr {double([format %.3g [expr {$m / $div}]])}
}

# Do the delays OLD (that set a run's half-period and edges) and NEW (that run's) agree: the
# larger |delay| of each within REL of the new one?  1 or 0.
proc ::cmp::delays_agree {old new rel} {
    set mo [expr {max(abs([number [lindex $old 0] tpLH]), abs([number [lindex $old 1] tpHL]))}]
    set mn [expr {max(abs([number [lindex $new 0] tpLH]), abs([number [lindex $new 1] tpHL]))}]
    expr {abs($mo - $mn) <= $rel * $mn}
}

# ---------------------------------------------------------------- simulator resolution

# EFLAB specification, §4.4: the resolution check is the bench library's
# (::eflab::simopts::resolution_faults, imported as ::cmp::resolution_faults).

# The currents that the figures of one table row rest on, as {figure current_name value analysis}:
# the leakage figures on the leakage copy's DC supply currents; the energies on the DUT's DC
# supply currents at both input states (the settling check and the DC part of the dynamic
# energy) and on the DUT's mean supply current over the integrated cycle (|q| / 2h); the ring
# energy on the ring's mean supply current over the counted periods.  pm: probe measures;
# swing: the cell swings (else no energy or ring figure exists); cycle_i, ring_i: the mean
# currents ("" without swing).
proc ::cmp::row_currents {pm swing cycle_i ring_i} {
    set l [list [list leak_in0_w "leakage copy supply current, input low" [need $pm lk0] dc] \
                [list leak_in1_w "leakage copy supply current, input high" [need $pm lk1] dc]]
    if {$swing} {
        lappend l [list e_cycle_j "FO4 DUT DC supply current, input low" [need $pm fi0] dc] \
                  [list e_cycle_j "FO4 DUT DC supply current, input high" [need $pm fi1] dc] \
                  [list e_cycle_j "FO4 DUT mean supply current over the cycle" $cycle_i tran] \
                  [list ring_e_cycle_j "ring mean supply current over the counted periods" $ring_i tran]
    }
    return $l
}

# The current of CURRENTS (as row_currents) nearest its limit: the smallest current / abstol of
# its analysis.  Returns {value ratio "figure: name (analysis)"}.
proc ::cmp::smallest_current {currents abstol} {
    set best {}
    foreach c $currents {
        lassign $c fig name i an
        set a [expr {abs(double([number $i $name]))}]
        set x [expr {$a / [dict get $abstol $an]}]
        if {![llength $best] || $x < [lindex $best 1]} { set best [list $a $x "$fig: $name ($an)"] }
    }
    if {![llength $best]} { error "no current to compare" }
    return $best
}

# ---------------------------------------------------------------- accuracy (§4.4)

# The figures of the table that the accuracy test re-runs (compare.tcl, ::cmp::tight_row).
variable ::cmp::accuracy_columns {leak_in0_w leak_in1_w tplh_s tphl_s e_cycle_j e_dyn_j ring_f_hz ring_e_cycle_j}

# EFLAB specification, §4.4 on the comparison's table: ROWS (dict key -> row, as read_tsv) with
# the same figures TIGHT (dict key -> dict column -> value, from the runs with the options
# tightened; or a dict with "error" for a row whose tightened runs could not be made).  Each figure
# is judged by ::eflab::simopts::judge against LIMIT, its table being its column at its corner
# (every cell and supply).  Returns {ok detail rows}: ok 1 when every figure of every row was
# re-run and moved by at most the limit; detail names the worst change (or what failed); rows
# lists {key column base tightened change_pct judged_against verdict}.
proc ::cmp::accuracy {rows tight limit} {
    variable accuracy_columns
    set out {}; set bad {}
    set worst ""; set wch -1
    # the largest |value| of each column at each corner
    set cmax [dict create]
    dict for {key r} $rows {
        foreach c $accuracy_columns {
            set v [dict get $r $c]
            if {![is_number $v]} continue
            set k [dict get $r corner],$c
            if {![dict exists $cmax $k] || abs($v) > [dict get $cmax $k]} { dict set cmax $k [expr {abs($v)}] }
        }
    }
    dict for {key r} $rows {
        if {![dict exists $tight $key]} { lappend bad "$key: no run with tightened options"; continue }
        set t [dict get $tight $key]
        if {[dict exists $t error]} { lappend bad "$key: the run with tightened options could not be made: [dict get $t error]"; continue }
        foreach c $accuracy_columns {
            set b [dict get $r $c]
            if {$b eq "noswing"} {
                if {[dict exists $t $c]} { lappend bad "$key: $c has no swing but a tightened value" }
                continue
            }
            if {![dict exists $t $c]} { lappend bad "$key: no tightened $c"; continue }
            set tv [dict get $t $c]
            lassign [::eflab::simopts::judge $b $tv $limit [dict get $cmax [dict get $r corner],$c]] ok ch ref
            set against [expr {$ref eq "table" ? "the column's largest |value| at the corner" : "itself"}]
            lappend out [list $key $c $b $tv [format %.4f [expr {100.0 * $ch}]] $against [expr {$ok ? "ok" : "MOVED"}]]
            if {$ch > $wch} { set wch $ch; set worst "$key $c: $b -> $tv ([format %.3f [expr {100.0 * $ch}]] % of $against)" }
            if {!$ok} { lappend bad "$key $c moved [format %.3f [expr {100.0 * $ch}]] % of $against ($b -> $tv), more than [expr {100.0 * $limit}] %" }
        }
    }
    if {![llength $out] && ![llength $bad]} { lappend bad "no figure was re-run" }
    set n [llength $out]
    if {[llength $bad]} { return [list 0 "[join $bad {; }]" $out] }
    list 1 "$n figures of the table ([join $accuracy_columns {, }]) re-run with gmin, abstol, chgtol and vntol of both analyses tightened [spec 4.4.tightening_factor]-fold: worst change $worst, limit [expr {100.0 * $limit}] % (EFLAB specification §4.4)" $out
}

# ---------------------------------------------------------------- figure §6.4(b)

# The energy-delay product figure of EFLAB specification, §6.4(b): the EFLAB cell's EDP at the
# design supply, typical corner (mean of the FO4 tpLH and tpHL times the energy per transition,
# e_cycle_j) at most EDP_MAX times the kit cell's, at no more than AREA_MAX times its area.
# E, K: table rows (dicts with tplh_s tphl_s e_cycle_j e_dyn_j area_um2) of the EFLAB and the kit
# cell.  A figure that is missing, "noswing", not a number, or a delay, energy per transition or
# area that is not positive cannot be judged: the result is unmet, saying why.  The ratio with
# the dynamic energy (e_dyn_j) is given in the detail, not judged.  Returns
# {status detail edp_ratio area_ratio} (the ratios "" when not judged).
proc ::cmp::edp_judge {e k edp_max area_max} {
    set why {}
    set v [dict create]
    foreach {who r} [list eflab $e kit $k] {
        foreach c {tplh_s tphl_s e_cycle_j e_dyn_j area_um2} {
            if {![dict exists $r $c]} { lappend why "$who $c missing"; continue }
            set x [dict get $r $c]
            if {$x eq "noswing"} { lappend why "$who $c: no swing"; continue }
            if {![is_number $x]} { lappend why "$who $c not a number ('$x')"; continue }
            # the dynamic energy is printed beside the figure, not judged: any sign
            if {$x <= 0 && $c ne "e_dyn_j"} { lappend why "$who $c [g $x] not positive"; continue }
            dict set v $who,$c [expr {double($x)}]
        }
    }
    if {[llength $why]} {
        return [list unmet "not judged: [join $why {; }]" {} {}]
    }
    foreach who {eflab kit} {
        set d($who) [expr {([dict get $v $who,tplh_s] + [dict get $v $who,tphl_s]) / 2.0}]
        set edp($who) [expr {$d($who) * [dict get $v $who,e_cycle_j]}]
        set edpd($who) [expr {$d($who) * [dict get $v $who,e_dyn_j]}]
    }
    set er [expr {$edp(eflab) / $edp(kit)}]
    set erd [expr {$edpd(eflab) / $edpd(kit)}]
    set ar [expr {[dict get $v eflab,area_um2] / [dict get $v kit,area_um2]}]
    set ok [expr {$er <= $edp_max && $ar <= $area_max}]
    set detail [format "EDP ratio %.4g (limit %g; mean FO4 delay x energy per transition: %.4g s x %.4g J = %.4g Js against %.4g s x %.4g J = %.4g Js); with the dynamic energy the ratio is %.4g; area ratio %.4g (limit %g: %.4g um2 against %.4g um2)" \
        $er $edp_max $d(eflab) [dict get $v eflab,e_cycle_j] $edp(eflab) $d(kit) [dict get $v kit,e_cycle_j] $edp(kit) \
        $erd $ar $area_max [dict get $v eflab,area_um2] [dict get $v kit,area_um2]]
    return [list [expr {$ok ? "met" : "unmet"}] $detail $er $ar]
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
# energy and ring columns); the rows must cover each cell of CELLS at each corner of CORNERS and
# each supply of SUPPLIES, once.  Returns a dict "cell,corner,vdd" -> row (vdd as in the table,
# two decimals).
proc ::cmp::vkey {v} { format %.2f $v }
proc ::cmp::read_tsv {text cells corners supplies} {
    variable columns
    variable swingcols
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne [join $columns \t]} { error "compare table header is not: $columns" }
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set f [split $line \t]
        if {[llength $f] != [llength $columns]} { error "compare table line $n: [llength $f] fields, expected [llength $columns]" }
        set r [dict create]
        foreach c $columns v $f {
            if {$c in {cell corner process imin_of}} {
                if {$v eq ""} { error "compare table line $n: empty $c" }
            } elseif {$v eq "noswing" && $c in $swingcols} {
            } else {
                number $v "$c (line $n)"
            }
            dict set r $c $v
        }
        set key [dict get $r cell],[dict get $r corner],[vkey [dict get $r vdd_v]]
        if {[dict exists $rows $key]} { error "compare table line $n: $key twice" }
        dict set rows $key $r
    }
    foreach c $cells {
        foreach k $corners {
            foreach v $supplies {
                if {![dict exists $rows $c,$k,[vkey $v]]} { error "compare table lacks $c at $k, [vkey $v] V" }
            }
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
    if {$e < -24} { set e -24 }
    if {$e > 12} { set e 12 }
    set p [dict get {-24 y -21 z -18 a -15 f -12 p -9 n -6 u -3 m 0 {} 3 k 6 M 9 G 12 T} $e]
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

# Markdown report.  rows: dict from read_tsv; cells: {eflab kit} order; corners, supplies: the
# table's order; info: dict with keys extraction, bench, notes (list), figure and row (each
# {id status detail}).
proc ::cmp::report_md {rows cells corners supplies info} {
    variable settings
    set s "# Kit comparison: inverter (EFLAB specification, §6.3)\n\n"
    append s "Command: `make compare`\n\ncommit: [::cmp::commit]\n\n"
    append s "[dict get $info extraction]\n\n[dict get $info bench]\n\n"
    set f [dict get $settings current_factor]
    append s "Simulator options per corner (bench/lib/simopts.tcl; EFLAB specification §4.4): the DC sweep (leakage, DC levels and DC currents) runs with the dc set, "
    append s "the transients with the tran set (a smaller abstol stopped transients at an input edge). The run checks that every current a figure of the table rests on "
    append s "(the leakage copy's DC supply current at each input state; the FO4 DUT's DC supply currents, on which the energies' settling check and DC part rest, "
    append s "and its mean supply current over the integrated cycle; the ring's mean supply current over the counted periods) is at least $f x the abstol of its analysis "
    append s "and at least $f x gmin x VDD, and fails otherwise. The current nearest that limit at each corner, in this run:\n\n"
    append s "| corner | dc options | tran options | current nearest the limit | current / abstol |\n|---|---|---|---|---|\n"
    foreach k $corners {
        set best {}
        foreach c $cells {
            foreach v $supplies {
                set r [dict get $rows $c,$k,[vkey $v]]
                if {![llength $best] || [dict get $r imin_ratio] < [lindex $best 1]} {
                    set best [list [dict get $r imin_a] [dict get $r imin_ratio] $c [dict get $r vdd_v] [dict get $r imin_of]]
                }
            }
        }
        lassign $best i x c v of
        lassign [dict get $settings corners $k] proc temp
        append s "| $k ($proc $temp C) | [::eflab::simopts::options $k dc] | [::eflab::simopts::options $k tran] | [eng $i A] ($c, $v V, $of) | [format %.4g $x] |\n"
    }
    append s "\n| cell | corner | VDD | area | tpLH | tpHL | energy/transition (cycle/2) | dynamic energy/transition | half-period | leakage avg (in=0 / in=1) | 29-stage ring | ring energy/cycle |\n"
    append s "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach k $corners {
        foreach v $supplies {
            foreach c $cells {
                set r [dict get $rows $c,$k,[vkey $v]]
                append s "| $c | $k ([dict get $r process] [dict get $r temp_c] C) | [dict get $r vdd_v] V "
                append s "| [format %.4f [dict get $r area_um2]] um² ([dict get $r width_um] x [dict get $r height_um]) "
                append s "| [eng [dict get $r tplh_s] s] | [eng [dict get $r tphl_s] s] "
                append s "| [eng [dict get $r e_cycle_j] J] | [eng [dict get $r e_dyn_j] J] | [eng [dict get $r half_period_s] s] "
                append s "| [eng [dict get $r leak_avg_w] W] ([eng [dict get $r leak_in0_w] W] / [eng [dict get $r leak_in1_w] W]) "
                append s "| [eng [dict get $r ring_f_hz] Hz] | [eng [dict get $r ring_e_cycle_j] J] |\n"
            }
        }
    }
    append s "\n"
    lassign [dict get $info figure] fid fst fdet
    append s "Figure of EFLAB specification §6.4(b), `$fid`: **$fst**. $fdet\n\n"
    foreach n [dict get $info notes] { append s "- $n\n" }
    lassign [dict get $info row] rid rst rdet
    append s "\nRow `$rid`: **$rst**. $rdet\n"
    return $s
}
