# EFLAB bench library: simulator options per corner (EFLAB specification, §4.4, revision 2), the
# one place they are set for the characteriser, the function bench, the kit comparison and the
# block simulation (see bench/lib/bench.tcl).
#   ::eflab::simopts::options slow dc          -> "gmin=1e-24 abstol=1e-23 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear"
#   ::eflab::simopts::options slow tran fine   -> the same with the transient's gmin and abstol, reltol=1e-5
#   ::eflab::simopts::abstol slow dc           -> 1e-23 (A);  ::eflab::simopts::gmin slow tran -> 1e-18 (S)
#   ::eflab::simopts::option_line slow tran    -> "option gmin=1e-18 abstol=1e-18" (control mode)
#   ::eflab::simopts::corner_of ss -40         -> slow
# Corners are named as in the specification's 4.2.corners (typical = tt 25 C, slow = ss -40 C,
# fast = ff 125 C); an analysis is dc (operating points and DC sweeps) or tran; a precision is
# standard (reltol 1e-4) or fine (reltol 1e-5).  An unknown corner, analysis or precision is an
# error, never a default.  A deck that runs both analyses sets one set with .options and switches
# with the `option` command of its .control block before each analysis (a switched option holds
# for the analyses that follow).
#
# Why these values (§4.4: gmin at most 4.4.max_gmin_s = 1e-15 S; abstol at most
# 1/4.4.abstol_below_current = 1/100 of the smallest current that a reported figure rests on, at
# each corner):
#  abstol  ngspice's absolute current tolerance: a current within about abstol of zero is not
#          resolved.  The currents the benches' figures rest on, smallest first (runs of issue 7;
#          every one read on the ground side, below):
#            slow     the kit inverter's off-current at 0.20 V, input high, 1.7e-20 A (its
#                     pfet_01v8_hvt); the eflab inverter's off-currents 1.26e-16 A (input low,
#                     its nfet) and 2.69e-16 A (input high, its pfet) (these are in A: the Liberty
#                     leakage values, 2.5e-5 and 5.4e-5 pW, are VDD x them); the kit FO4 cycle's
#                     mean supply current 1.7e-14 A and more
#            typical  the kit inverter's off-current at 0.20 V, 1.4e-15 A; the eflab inverter's
#                     1.6e-13 A
#            fast     2.8e-11 A and more
#          DC: at or below 1/1000 of the smallest DC current at the corner: typical 1e-20 A,
#          slow 1e-23 A (with 1e-22 the kit's 1.7e-20 A came out 0.01 % higher), fast 1e-18 A.
#          Transients cannot use the DC values: at abstol 1e-20 (slow corner) the kit inverter's
#          FO4 deck at 0.40 V stopped with "Timestep too small ... trouble with node vin#branch"
#          (and again at 1e-20 with every other tolerance tightened, issue 7); 1e-19 and 1e-18 ran
#          (delays 0.02 %, cycle charge 0.04 % apart).  The transient currents a figure rests on
#          are the mean supply currents over an energy's window (the kit FO4 cycle 1.7e-14 A at
#          the slow corner; the eflab inverter's table windows, which include its off-current,
#          1.26e-16 A, at the slow corner; the rings' mean currents, 1e-13 A and more), so
#            typical tran 1e-18 A;  slow tran 1e-18 A (1/126 of 1.26e-16 A);  fast tran 1e-17 A:
#          at most 1/100 of each, and one decade above the setting that stopped, so that the
#          ten-fold tightened run of the §4.4 test (1e-19 A at the slow corner) still runs.
#          A bench must still check that each current it reports rests on at least 100 x the
#          abstol of the analysis that gave it (resolution_faults): these values are no proof
#          for cells they were not run on.
#  gmin    ngspice adds gmin across every pn junction (and uses it for op-point stepping): a
#          junction at VDD then carries gmin x VDD of current that is not the device's.  gmin is
#          at most the abstol of the same analysis, so that gmin x 0.60 V (the largest supply of
#          §4.1) stays below that abstol, and so below 1/100 of every current that passes the
#          abstol check: 1/10 of it, but equal to it for the slow corner's transients, where the
#          ten-fold tightened run of the eflab inverter's table deck (corrected RC netlist, issue 7)
#          crawled with gmin below abstol (gmin 1e-20 or 5e-20 S with abstol 1e-19 A: not done in
#          4 and 2.5 minutes) and ran with gmin = abstol = 1e-19 (16 s, reltol 1e-6 too; the
#          untightened deck 5 s).  The default 1e-12 S clamps off-currents at about 0.2 pA at
#          0.2 V (toolchain notes).
#  chgtol 1e-20 C, vntol 1e-7 V, method=gear: the project's settings (toolchain notes: with gmin
#          and abstol as low as the off-currents they gave results stable to under 0.1 %).
#  reltol  standard 1e-4: the kit comparison and the block rings (a ring at 1e-5, the kit ring at
#          the slow corner and 0.40 V, stopped with "Timestep too small", issue 7); fine 1e-5: the
#          characteriser and the function bench (with 1e-4 the ten-fold tightening moved the slow
#          corner's smallest internal energies, -0.002 fJ, by 1.2 % of themselves).
#
# Where supply currents are read (the one way of the benches; EFLAB specification §4.4):
#  A DC supply current (leakage) is read on the ground side: through a 0 V source between the
#  cell's VGND and VNB and ground (supply_sources).  In a settled state, what enters by VPWR and
#  VPB (and by the input pins, whose DC current is zero in these models: igcmod = igbmod = 0)
#  leaves by VGND and VNB, so the two readings are the same current; but ngspice computes a
#  source's current from node potentials, and near VDD the round-off of those potentials through
#  the models' 50 ohm body resistors (rbodymod = 1) is about 1e-18 A at 0.20 V.  Read at VDD, the
#  eflab inverter's slow-corner leakage with its input low came out 1.2856e-16 A from the netlist
#  as extracted and 1.2704e-16 A from the same netlist with its elements reversed (1.6 % and 0.4 %
#  above the off nfet's own current, 1.2648e-16 A, plus its drain junction's, 1.8e-20 A); read on
#  the ground side, 1.26494e-16 A from both, equal to the device currents to 1e-5 (abstol 1e-22).
#  The kit inverter's 1.7e-20 A read 1.7e-18 to 2.9e-18 A at VDD.  A charge over whole periods of a
#  ring (or a full cycle from a settled state to the same state) is read the same way: over such a
#  window what enters by VPWR and VPB leaves by VGND and VNB.
#  A charge over a window that is not a full cycle (the characteriser's internal energy of one
#  edge) cannot be read on the ground side: there the load's and the input's charges pass through
#  the cell's ground too (C_load x VDD, up to 5.6e-15 C against an internal charge of some 1e-17 C
#  at the slow corner); it is read at VPWR (bench/char/charlib.tcl says how).

namespace eval ::eflab::simopts {
    # corner -> analysis -> {abstol A gmin S}
    variable table [dict create \
        typical {dc {abstol 1e-20 gmin 1e-21} tran {abstol 1e-18 gmin 1e-19}} \
        slow    {dc {abstol 1e-23 gmin 1e-24} tran {abstol 1e-18 gmin 1e-18}} \
        fast    {dc {abstol 1e-18 gmin 1e-19} tran {abstol 1e-17 gmin 1e-18}}]
    variable reltol [dict create standard 1e-4 fine 1e-5]
    variable common {chgtol 1e-20 vntol 1e-7 method gear}
    # The options' order in an option string.
    variable order {gmin abstol chgtol reltol vntol method}
}

# The option values of CORNER for ANALYSIS (dc or tran) at PRECISION (standard or fine) as a dict
# of gmin abstol chgtol reltol vntol method; an unknown corner, analysis or precision is an error.
proc ::eflab::simopts::values {corner analysis {precision standard}} {
    variable table; variable common; variable reltol
    if {![dict exists $table $corner]} {
        error "simulator options: no corner '$corner' (known: [join [dict keys $table] {, }])"
    }
    if {![dict exists $table $corner $analysis]} {
        error "simulator options: no analysis '$analysis' (known: [join [dict keys [dict get $table $corner]] {, }])"
    }
    if {![dict exists $reltol $precision]} {
        error "simulator options: no precision '$precision' (known: [join [dict keys $reltol] {, }])"
    }
    set t [dict get $table $corner $analysis]
    dict create gmin [dict get $t gmin] abstol [dict get $t abstol] chgtol [dict get $common chgtol] \
        reltol [dict get $reltol $precision] vntol [dict get $common vntol] method [dict get $common method]
}

# The .options string of a dict of values: "gmin=... abstol=... chgtol=... reltol=... vntol=... method=gear".
proc ::eflab::simopts::format_values {v} {
    variable order
    set s {}
    foreach k $order {
        if {![dict exists $v $k]} { error "simulator options: no $k in {$v}" }
        lappend s "$k=[dict get $v $k]"
    }
    if {[dict size $v] != [llength $order]} { error "simulator options: unknown option in {$v}" }
    join $s " "
}

# The .options string of CORNER, ANALYSIS and PRECISION.
proc ::eflab::simopts::options {corner analysis {precision standard}} {
    format_values [values $corner $analysis $precision]
}

# The .control line that switches a deck to ANALYSIS's gmin and abstol at CORNER.
proc ::eflab::simopts::option_line {corner analysis} {
    set v [values $corner $analysis]
    return "option gmin=[dict get $v gmin] abstol=[dict get $v abstol]"
}

# The same line for a dict of option values (as values or tightened return).
proc ::eflab::simopts::option_line_of {v} {
    return "option gmin=[dict get $v gmin] abstol=[dict get $v abstol]"
}

# abstol (A) and gmin (S) of CORNER and ANALYSIS.
proc ::eflab::simopts::abstol {corner analysis} { dict get [values $corner $analysis] abstol }
proc ::eflab::simopts::gmin {corner analysis} { dict get [values $corner $analysis] gmin }

# The corners this file has options for.
proc ::eflab::simopts::corners {} { variable table; dict keys $table }

# The corner name (4.2.corners) of a model corner and temperature: tt 25 -> typical.  A pair the
# specification does not name is an error.
proc ::eflab::simopts::corner_of {model temp} {
    dict for {name mt} [::eflab::spec 4.2.corners] {
        lassign $mt m t
        if {$m eq $model && $t == $temp} { return $name }
    }
    error "simulator options: model $model at $temp C is no corner of the specification (4.2.corners)"
}

# VALUES (a dict as values returns) with the options KEYS divided by FACTOR: the tightened set of
# the accuracy test (EFLAB specification, §4.4: 4.4.tightening_factor).  By default the options
# that set what is resolved (gmin, abstol, and the charge and voltage tolerances chgtol, vntol);
# the characteriser's test also tightens reltol.  A key VALUES lacks is an error.
proc ::eflab::simopts::tightened {v factor {keys {gmin abstol chgtol vntol}}} {
    if {!([string is double -strict $factor] && $factor > 1)} { error "tightened: factor '$factor' is not above 1" }
    foreach k $keys {
        if {![dict exists $v $k]} { error "tightened: no option $k in {$v}" }
        dict set v $k [format %.6g [expr {[dict get $v $k] / double($factor)}]]
    }
    return $v
}

# Judge one figure of an accuracy test (EFLAB specification, §4.4): BASE with the run's options,
# TIGHT with them tightened; LIMIT the largest change allowed (4.4.max_change_fraction); TABLEMAX
# the largest |entry| of the figure's table ("" for a figure outside a table).  A figure is near
# zero when |BASE| is at most LIMIT x TABLEMAX (no larger than the change the specification
# allows such a figure): its change is then |TIGHT - BASE| / TABLEMAX, judged against 1 % of the
# table's largest entry; any other figure's change is |TIGHT - BASE| / |BASE| (a figure of 0
# outside a table must stay 0).  Returns {ok change reference}: ok when change <= LIMIT;
# reference "table" or "self".
proc ::eflab::simopts::judge {base tight limit {tablemax ""}} {
    foreach {v w} [list $base base $tight tightened $limit limit] {
        if {![::eflab::bench::is_number $v]} { error "accuracy judge: $w '$v' is not a number" }
    }
    if {$tablemax ne "" && ![::eflab::bench::is_number $tablemax]} { error "accuracy judge: table maximum '$tablemax' is not a number" }
    set d [expr {abs($tight - $base)}]
    if {$tablemax ne "" && $tablemax > 0 && abs($base) <= $limit * $tablemax} {
        set ch [expr {$d / double($tablemax)}]
        set ref table
    } else {
        set den [expr {abs($base)}]
        if {$den == 0} { set ch [expr {$d == 0 ? 0.0 : 1e300}] } else { set ch [expr {$d / $den}] }
        set ref self
    }
    list [expr {$ch <= $limit}] $ch $ref
}

# EFLAB specification, §4.4: every current that a reported figure rests on must be at least
# FACTOR (4.4.abstol_below_current, 100) x the abstol of the analysis that gave it, and gmin x VDD
# (the current gmin adds across a junction at VDD) at most 1/FACTOR of it.  CURRENTS: list of
# {figure current_name value_A analysis}; ABSTOL, GMIN: dicts analysis -> abstol (A), gmin (S).  A
# value that is not a number, or an analysis without an abstol or a gmin, cannot be judged and is
# a fault.  Returns the list of faults, each naming the figure and the current (empty: every one
# resolved).
proc ::eflab::simopts::resolution_faults {what currents abstol gmin vdd factor} {
    set faults {}
    foreach c $currents {
        lassign $c fig name i an
        if {![::eflab::bench::is_number $i]} { lappend faults "$what: $fig rests on $name, which is not a number ('$i')"; continue }
        if {![dict exists $abstol $an] || ![dict exists $gmin $an]} {
            lappend faults "$what: $fig rests on $name from analysis '$an', which has no abstol or gmin"; continue
        }
        set ab [dict get $abstol $an]; set gm [dict get $gmin $an]
        set a [expr {abs(double($i))}]
        if {$a < $factor * $ab} {
            lappend faults [format "%s: %s rests on %s = %.4g A, below %g x abstol (%g A, %s) (EFLAB specification §4.4)" \
                $what $fig $name $a $factor $ab $an]
        } elseif {$gm * $vdd > $a / $factor} {
            lappend faults [format "%s: %s rests on %s = %.4g A, less than %g x gmin x VDD (%g S x %g V, %s) (EFLAB specification §4.4)" \
                $what $fig $name $a $factor $gm $vdd $an]
        }
    }
    return $faults
}

# The same check against OPTS, a dict analysis -> option values (as values returns): an error
# listing every fault, or nothing.
proc ::eflab::simopts::check {what currents opts vdd} {
    set ab [dict create]; set gm [dict create]
    dict for {an v} $opts { dict set ab $an [dict get $v abstol]; dict set gm $an [dict get $v gmin] }
    set f [resolution_faults $what $currents $ab $gm $vdd [::eflab::spec 4.4.abstol_below_current]]
    if {[llength $f]} { error "simulator resolution: [join $f {; }]" }
}

# The supply of one cell copy K at VDD, with its current read on the ground side (above): the lines
# of a source vdd<K> (VPWR and VPB) and a 0 V source vss<K> (VGND and VNB to ground), and the port
# map of the copy.  The copy's supply current is i(vss<K>) (positive: it flows into the source's +
# terminal from the cell).  Returns {lines map}.
proc ::eflab::bench::supply_sources {k vdd} {
    list [list "vdd$k vp$k 0 $vdd" "vss$k vg$k 0 0"] [dict create VPWR vp$k VPB vp$k VGND vg$k VNB vg$k]
}
