# EFLAB simulator options per corner (EFLAB specification, §4.4, revision 2), for any ngspice
# bench to source:
#   source bench/simopts.tcl
#   ::eflab::simopts::options slow dc     -> "gmin=1e-24 abstol=1e-23 chgtol=1e-20 reltol=1e-4 ..."
#   ::eflab::simopts::abstol slow dc      -> 1e-23 (A)
#   ::eflab::simopts::gmin slow tran      -> 1e-20 (S)
#   ::eflab::simopts::option_line slow tran -> "option gmin=1e-20 abstol=1e-19" (control mode)
# Corners are named as in the specification's 4.2.corners (typical = tt 25 C, slow = ss -40 C,
# fast = ff 125 C); an analysis is dc (operating points and DC sweeps) or tran.  An unknown
# corner or analysis is an error, never a default.  A deck that runs both analyses sets one set
# with .options and switches with the `option` command of its .control block before each
# analysis (compare/lib.tcl does so; a switched option holds for the analyses that follow).
#
# Why these values (§4.4: gmin at most 1e-15 S; abstol at most 1/100 of the smallest current that
# a reported figure rests on, at each corner):
#  abstol  ngspice's absolute current tolerance: a current within about abstol of zero is not
#          resolved.  The DC value is at or below 1/1000 of the smallest DC current that the kit
#          comparison (compare/, `make compare`) read at that corner over 0.20, 0.40 and 0.60 V
#          (a leakage current, read on the ground side of the cell):
#            typical  dc 1e-20 A: smallest 1.4e-15 A (the kit inverter, input high, 0.20 V)
#            slow     dc 1e-23 A: smallest 1.7e-20 A (the kit inverter, input high, 0.20 V: its
#                     pfet_01v8_hvt off-current plus that device's drain junction); with 1e-22 A
#                     it came out 0.01 % higher, and every DC sweep of the bench ran at 1e-23
#            fast     dc 1e-18 A: smallest 2.8e-11 A
#          Transients cannot use the DC values: at abstol 1e-20 (slow corner) FO4 decks of the
#          bench stopped with "Timestep too small ... trouble with node vin#branch" (the kit
#          inverter's final FO4 run at 0.40 V; the eflab inverter's probe at 0.20 V in an earlier
#          form of the bench); 1e-19 ran.  The
#          transient value is checked against the currents that a transient figure rests on (the
#          mean supply current over the cycle or periods that an energy integrates), 1.7e-14 A
#          and more in the comparison's run:
#            typical  tran 1e-18 A;  slow  tran 1e-19 A;  fast  tran 1e-17 A.
#          At the slow corner, with gmin, abstol, chgtol and vntol of the transient ten times
#          lower, the eflab inverter's FO4 delays and energy at 0.20 V (also with reltol 1e-5)
#          and the 29-stage rings' frequency and energy (eflab 0.20 V, kit 0.40 V) moved by
#          0.02 % or less; supply charges are read on the ground side (compare/lib.tcl says why).
#          A bench that sources this file must still check that each current it reports rests on
#          at least 100 x the abstol of the analysis that gave it (compare/lib.tcl,
#          cmp::resolution_faults): these values are no proof for cells they were not run on.
#  gmin    ngspice adds gmin across every pn junction (and uses it for op-point stepping): a
#          junction at VDD then carries gmin x VDD of current that is not the device's.  gmin is
#          1/10 of the abstol of the same analysis, so that gmin x 0.60 V (the largest supply of
#          §4.1) stays below that abstol, and so below 1/100 of every current that passes the
#          abstol check.  A transient at the slow corner with gmin 1e-24 crawled (an FO4 probe
#          not done after 10 minutes), hence the transient's own, larger gmin.  The default
#          1e-12 S clamps off-currents at about 0.2 pA at 0.2 V (toolchain notes).
#  chgtol 1e-20 C, reltol 1e-4, vntol 1e-7 V, method=gear: the project's settings (toolchain
#          notes: with gmin and abstol as low as the off-currents they gave results stable to
#          under 0.1 %).
namespace eval ::eflab::simopts {
    # corner -> analysis -> {abstol A gmin S}
    variable table [dict create \
        typical {dc {abstol 1e-20 gmin 1e-21} tran {abstol 1e-18 gmin 1e-19}} \
        slow    {dc {abstol 1e-23 gmin 1e-24} tran {abstol 1e-19 gmin 1e-20}} \
        fast    {dc {abstol 1e-18 gmin 1e-19} tran {abstol 1e-17 gmin 1e-18}}]
    variable common {chgtol 1e-20 reltol 1e-4 vntol 1e-7 method gear}
}

# The option values of CORNER for ANALYSIS (dc or tran) as a dict of gmin abstol chgtol reltol
# vntol method; an unknown corner or analysis is an error.
proc ::eflab::simopts::values {corner analysis} {
    variable table; variable common
    if {![dict exists $table $corner]} {
        error "simulator options: no corner '$corner' (known: [join [dict keys $table] {, }])"
    }
    if {![dict exists $table $corner $analysis]} {
        error "simulator options: no analysis '$analysis' (known: [join [dict keys [dict get $table $corner]] {, }])"
    }
    set t [dict get $table $corner $analysis]
    dict merge [dict create gmin [dict get $t gmin] abstol [dict get $t abstol]] $common
}

# The .options string of CORNER and ANALYSIS: "gmin=... abstol=... chgtol=... reltol=... vntol=... method=gear".
proc ::eflab::simopts::options {corner analysis} {
    set s {}
    dict for {k v} [values $corner $analysis] { lappend s "$k=$v" }
    return [join $s " "]
}

# The .control line that switches a deck to ANALYSIS's gmin and abstol at CORNER.
proc ::eflab::simopts::option_line {corner analysis} {
    set v [values $corner $analysis]
    return "option gmin=[dict get $v gmin] abstol=[dict get $v abstol]"
}

# abstol (A) and gmin (S) of CORNER and ANALYSIS.
proc ::eflab::simopts::abstol {corner analysis} { dict get [values $corner $analysis] abstol }
proc ::eflab::simopts::gmin {corner analysis} { dict get [values $corner $analysis] gmin }

# The corners this file has options for.
proc ::eflab::simopts::corners {} { variable table; dict keys $table }
