#!/usr/bin/env tclsh
# EFLAB routed block: transient simulation of the extracted block at one corner
# (EFLAB specification §9.3, swing of §8.4), and the ring's energy per cycle (§6.4(a)).
#   tclsh block/sim.tcl CORNER C_SPICE OUTDIR ?-cell CELL? ?-top TOP? ?-tstop S?
# CORNER: a corner of block/config.tcl (model corner, temperature); C_SPICE: the block extracted
# with capacitance (block/extract.tcl).  -cell: the ring's cell (default eflab__inv_1); -top: the
# ring's subcircuit (default eflab::block::top); -tstop: the first run's stop time (default the
# corner's eflab::block::sim_tstop_guess).  The same bench serves the kit ring of §6.4(a)
# (block/kitring.tcl): a netlist of the same topology, subcircuit TOP with ports VGND VPWR out,
# stages Xx0..Xx<N-1> and the buffer Xxbuf of CELL.  The supply is eflab::block::vdd.  `out`
# carries a fan-out-of-4 load: four CELL of the same extracted netlist, on supplies of their own
# (Vpwrl, Vgndl), so that the ring's supply Vpwr and its ground source Vgnd serve only the
# subcircuit TOP (the ring stages, the buffer xbuf and the wiring in the netlist).  The ring is
# started by an initial condition (ring nodes alternately VDD and 0, so one stage starts in
# conflict).  Simulator options: the bench library's (bench/lib/simopts.tcl), the tran set of the
# corner (EFLAB specification §4.4), standard precision; the ring's mean ground current over the
# counted periods (the current its energy rests on) must be resolved by them, else the run fails.
# The transient is bounded by a count of periods: a first run to the tstop guess; when it holds
# fewer rising crossings of `out` than needed, a longer run (from the period seen, or 8 times
# longer when fewer than 2 crossings), at most eflab::block::sim_tries runs.
# Energy per cycle: VDD x the charge of the ring's supply between the first and the last of the
# rising crossings of `out` that the frequency is measured over, / the number of periods
# (eflab::gate::energy_per_cycle, trapezoidal rule over ngspice's time points).  The charge is read
# on the ground side, at Vgnd (bench/lib/simopts.tcl says why): over whole periods what enters
# the subcircuit by VPWR leaves by VGND (the charge into `out` returns over each period).
# Accuracy (EFLAB specification §4.4): the last run is made again with gmin, abstol, chgtol and
# vntol divided by 4.4.tightening_factor (reltol is not tightened: a ring at reltol 1e-5 stopped
# with "Timestep too small"); its frequency and energy per cycle are written as tight_freq_hz and
# tight_energy_per_cycle_j (or tight_error) for block/figures.tcl to judge.
# ngspice runs through the bench library's job runner; its output must pass the library's strict
# parser (markers, no fault line, no unparsed line).
# Writes OUTDIR/sim_<corner>.txt: key value lines (status, detail, freq_hz, energy_per_cycle_j,
# ...), and exits 1 when the ring does not oscillate with full swing or the simulation could not
# run.  A charge that cannot be measured writes energy_error instead of energy_per_cycle_j.
set here [file dirname [file normalize [info script]]]
source [file join $here config.tcl]
source [file join $here gates.tcl]
source [file join [file dirname $here] bench lib bench.tcl]
set opts [lassign $argv corner cspice outdir]
proc fail {msg} {
    global outdir corner
    eflab::gate::sim_fail "block sim" $outdir $corner $msg
}
if {$outdir eq ""} { puts stderr "usage: sim.tcl CORNER C_SPICE OUTDIR ?-cell CELL? ?-top TOP? ?-tstop S?"; exit 1 }
set cell  eflab__inv_1
set top   $eflab::block::top
set tstop ""
while {[llength $opts]} {
    set opts [lassign $opts o v]
    switch -- $o {
        -cell  { set cell $v }
        -top   { set top $v }
        -tstop { set tstop $v }
        default { fail "unknown option '$o'" }
    }
    if {$v eq ""} { fail "option $o needs a value" }
}
if {![regexp {^[A-Za-z0-9_]+$} $cell] || ![regexp {^[A-Za-z0-9_]+$} $top]} { fail "cell and top names must be plain names: '$cell', '$top'" }
if {$tstop ne "" && (![string is double -strict $tstop] || $tstop <= 0)} { fail "-tstop must be a positive number, not '$tstop'" }
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
if {![dict exists $eflab::block::corners $corner]} { fail "unknown corner $corner" }
if {[auto_execok ngspice] eq ""} { fail "ngspice not found on PATH" }
lassign [dict get $eflab::block::corners $corner] model temp
if {[catch {::eflab::bench::model_lib} lib]} { fail $lib }
# the corner's options (bench/lib/simopts.tcl) and their tightened set (§4.4)
if {[catch {
    set sopts [::eflab::simopts::values [::eflab::simopts::corner_of $model $temp] tran]
    set topts [::eflab::simopts::tightened $sopts [::eflab::spec 4.4.tightening_factor]]
} err]} { fail $err }
if {![file exists $cspice]} { fail "missing extracted netlist $cspice" }
set vdd $eflab::block::vdd
set n   $eflab::block::stages
set dir [file join [file normalize $outdir] sim_$corner]
file delete -force $dir
file mkdir $dir

# Netlist for ngspice: continuation lines joined; node names with '/' (Magic's x0/A) become '_';
# a collision is an error.
set h [open $cspice]; set text [read $h]; close $h
regsub -all {\n\+} $text " " text
set toks [dict create]
foreach line [split $text \n] {
    if {[regexp {^[*.]} $line] && ![string match .subckt* $line]} continue
    foreach t [regexp -all -inline {\S+} $line] { dict set toks $t 1 }
}
set map {}
foreach t [dict keys $toks] {
    if {[string first / $t] < 0} continue
    set m [string map {/ _} $t]
    if {[dict exists $toks $m]} { fail "node name $t maps onto the existing name $m" }
    lappend map $t $m
}
set out ""
foreach line [split $text \n] {
    if {![regexp {^\*} $line]} {
        set w {}
        foreach t [regexp -all -inline {\S+} $line] { lappend w [string map {/ _} $t] }
        set line [join $w " "]
    }
    append out $line \n
}
# Every subcircuit's elements in a canonical order (bench/lib/netlist.tcl; instances keep their
# names): Magic writes the block's capacitors in a varying order from one extraction to the next,
# and the slow corner's ring moved by 1e-5 of its frequency and its printed trough by 0.1 mV
# between two extractions of the same layout (issue 7's reports check).
if {[catch {::eflab::bench::canonical $out * {X}} out]} { fail "extracted netlist $cspice: $out" }
set net [file join $dir $top.sim.spice]
set h [open $net w]; puts -nonewline $h "$out\n"; close $h

# Port orders and the ring's nodes (input A of stage xI, from the top cell's instance lines).
if {![regexp -line "^\\.subckt $cell (.*)\$" $out -> invports]} { fail "no $cell subcircuit in $cspice" }
if {![regexp -line "^\\.subckt $top (.*)\$" $out -> topports]} { fail "no $top subcircuit in $cspice" }
set ia [lsearch -exact $invports A]
if {$ia < 0} { fail "$cell has no port A" }
set body [lindex [regexp -inline "\\.subckt $top \[^\n\]*\n(.*?)\n\\.ends" $out] 1]
set nodes [dict create]
set others {}
set hasbuf 0
foreach line [split $body \n] {
    if {[regexp "^Xx(\\d+) (.*) $cell\$" $line -> i conn]} {
        set conn [regexp -all -inline {\S+} $conn]
        if {[llength $conn] != [llength $invports]} { fail "instance x$i has [llength $conn] connections" }
        dict set nodes $i [lindex $conn $ia]
    } elseif {[regexp "^Xxbuf .* $cell\$" $line]} {
        set hasbuf 1
    } elseif {[regexp {^[XxMm](\S+)} $line -> nm]} {
        lappend others $nm
    }
}
for {set i 0} {$i < $n} {incr i} {
    if {![dict exists $nodes $i]} { fail "no ring stage x$i in the extracted netlist" }
}
# Connections by port name.
proc conn {ports map} {
    set r {}
    foreach p $ports {
        if {![dict exists $map $p]} { fail "unexpected port $p" }
        lappend r [dict get $map $p]
    }
    return $r
}
set topconn [conn $topports {VGND vgnd VPWR vpwr out out}]
set ic {}
for {set i 0} {$i < $n} {incr i} {
    lappend ic "v(xblk.[dict get $nodes $i])=[expr {$i % 2 == 0 ? $vdd : 0}]"
}
set probe "xblk.[dict get $nodes 0]"
# What the ring's supply Vpwr feeds (said in the detail): the subcircuit TOP's instances.
set feeds "[dict size $nodes] ring stages of $cell"
if {$hasbuf} { append feeds ", the output buffer xbuf" }
if {[llength $others]} { append feeds ", [llength $others] other instance(s) ([join [lrange $others 0 4] { }])" }
append feeds " and the wiring of $top; the fan-out-of-4 load on out has its own supply and ground"

proc deck {tstop opts} {
    global corner model temp lib net vdd top topconn invports ic probe cell
    set l [::eflab::bench::header [dict create title "EFLAB block $top at $corner, [format %.2f $vdd] V: extracted with C (block/sim.tcl)" \
        lib "\"$lib\"" model $model temp $temp options [::eflab::simopts::format_values $opts] include [list "\"$net\""]]]
    set s "[join $l \n]\n"
    append s "Vpwr vpwr 0 $vdd\nVgnd vgnd 0 0\n"
    append s "Xblk [join $topconn { }] $top\n"
    append s "* fan-out-of-4 load on out, on its own supply and ground (not counted in the energy per cycle)\n"
    append s "Vpwrl vpwrl 0 $vdd\nVgndl vgndl 0 0\n"
    for {set k 0} {$k < 4} {incr k} {
        append s "Xload$k [join [conn $invports [list A out Y load$k VGND vgndl VNB vgndl VPWR vpwrl VPB vpwrl]] { }] $cell\n"
    }
    append s ".ic [join $ic { }]\n"
    append s ".control\ntran [format %.6g [expr {$tstop/2000.0}]] [format %.6g $tstop]\necho $::eflab::bench::begin\n"
    append s "wrdata out.dat v(out)\nwrdata node.dat v($probe)\nwrdata gnd.dat i(vgnd)\necho $::eflab::bench::end\n.endc\n.end\n"
    return $s
}

# One run of DECK (a file in the run folder) through the bench library's runner and parser;
# returns "" or what went wrong.
proc run_deck {name} {
    global dir
    foreach f {out.dat node.dat gnd.dat} { file delete -force [file join $dir $f] }
    set r [dict get [::eflab::bench::run_batch [list [dict create name $name dir $dir deck $name.sp log [file join $dir $name.log]]]] $name]
    if {[dict get $r status] ne "ok"} { return "ngspice $name: [dict get $r status] (exit status [dict get $r rc]; see $dir/$name.log)" }
    if {[catch {::eflab::bench::parse [dict get $r out] {}} err]} { return "ngspice $name: $err (see $dir/$name.log)" }
    foreach f {out.dat node.dat gnd.dat} { if {![file exists [file join $dir $f]]} { return "ngspice $name wrote no $f" } }
    return ""
}

# The ground current read from gnd.dat as the ring's supply current in the sign of
# eflab::gate::supply_charge (negative while the supply delivers): i(Vgnd) is positive while the
# ring's current flows into Vgnd, so its negation.
proc supply_wave {} {
    global dir
    lassign [eflab::gate::read_wrdata [file join $dir gnd.dat]] tw iw
    list $tw [lmap x $iw { expr {-$x} }]
}
set skip  $eflab::block::sim_skip_periods
set nmeas $eflab::block::sim_periods
set need  [expr {$skip + $nmeas + 1}]
if {$tstop eq ""} { set tstop [dict get $eflab::block::sim_tstop_guess $corner] }
set runs 0
set t0 [clock milliseconds]
while 1 {
    incr runs
    set d [file join $dir run$runs.sp]
    set h [open $d w]; puts -nonewline $h [deck $tstop $sopts]; close $h
    set prob [run_deck run$runs]
    if {$prob ne ""} { fail $prob }
    lassign [eflab::gate::read_wrdata [file join $dir out.dat]] ts vs
    set c [eflab::gate::crossings $ts $vs [expr {$vdd/2.0}]]
    if {[llength $c] >= $need} break
    if {$runs >= $eflab::block::sim_tries} {
        fail "ring does not oscillate: [llength $c] rising crossings of out in $tstop s after $runs runs, need $need"
    }
    if {[llength $c] >= 2} {
        set pe [expr {([lindex $c end] - [lindex $c 0]) / ([llength $c] - 1)}]
        set tstop [expr {[lindex $c 0] + ($need + 1) * $pe}]
    } else {
        set tstop [expr {8.0 * $tstop}]
    }
}
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
lassign [eflab::gate::oscillation $ts $vs $vdd $skip $nmeas $eflab::block::swing_frac] st det dd
lassign [eflab::gate::read_wrdata [file join $dir node.dat]] tn vn
lassign [eflab::gate::oscillation $tn $vn $vdd $skip $nmeas $eflab::block::swing_frac] st2 det2 dd2
set status [expr {$st eq "PASS" && $st2 eq "PASS" ? "PASS" : "FAIL"}]
# Energy per cycle over the periods of out that the frequency is measured over.
set edet ""
if {[catch {supply_wave} tw]} {
    set energy [list FAIL "could not read the supply current: $tw"]
} else {
    set energy [eflab::gate::energy_per_cycle $ts $vs {*}$tw $vdd $skip $nmeas]
}
lassign $energy est edet ed
# EFLAB specification §4.4: the energy rests on the ring's mean supply current over the counted
# periods; it must be resolved by the options.
if {$est eq "PASS"} {
    set imean [expr {[dict get $ed charge_c] / ([dict get $ed window_t1_s] - [dict get $ed window_t0_s])}]
    if {[catch {::eflab::simopts::check "block ring at $corner" [list [list energy_per_cycle_j "mean supply current over the counted periods" $imean tran]] \
            [dict create tran $sopts] $vdd} err]} {
        set est FAIL; set edet $err
    }
}
# The same run with the options tightened (the accuracy test of §4.4).
set tight {}
set h [open [file join $dir tight.sp] w]; puts -nonewline $h [deck $tstop $topts]; close $h
set prob [run_deck tight]
if {$prob ne ""} {
    lappend tight tight_error $prob
} elseif {[catch {
    lassign [eflab::gate::read_wrdata [file join $dir out.dat]] tts tvs
    lassign [eflab::gate::oscillation $tts $tvs $vdd $skip $nmeas $eflab::block::swing_frac] tst tdet tdd
    if {$tst ne "PASS"} { error "tightened run: $tdet" }
    lassign [eflab::gate::energy_per_cycle $tts $tvs {*}[supply_wave] $vdd $skip $nmeas] tst tdet ted
    if {$tst ne "PASS"} { error "tightened run: $tdet" }
    lappend tight tight_freq_hz [dict get $tdd freq_hz] tight_energy_per_cycle_j [dict get $ted energy_per_cycle_j]
} err]} {
    set tight [list tight_error $err]
}
set h [open [file join $outdir sim_$corner.txt] w]
puts $h "status $status"
puts $h "detail out: $det; ring node [dict get $nodes 0]: $det2; energy: $edet; Vpwr feeds $feeds"
foreach {k v} $dd { puts $h "out_$k $v" }
foreach {k v} $dd2 { puts $h "node_$k $v" }
if {[dict exists $dd freq_hz]} { puts $h "freq_hz [dict get $dd freq_hz]" }
if {$est eq "PASS"} {
    foreach k {energy_per_cycle_j charge_c window_t0_s window_t1_s energy_periods} { puts $h "$k [dict get $ed $k]" }
} else {
    puts $h "energy_error [string map {\n { }} $edet]"
}
foreach {k v} $tight { puts $h "$k [string map {\n { }} $v]" }
puts $h "options [::eflab::simopts::format_values $sopts]"
puts $h "tight_options [::eflab::simopts::format_values $topts]"
puts $h "supply_feeds $feeds"
puts $h "cell $cell"
puts $h "top $top"
puts $h "tstop_s $tstop"
puts $h "runs $runs"
puts $h "seconds $secs"
close $h
puts "block sim $corner: $status: out: $det; node: $det2 ($runs runs, $secs s)"
exit [expr {$status eq "PASS" ? 0 : 1}]
