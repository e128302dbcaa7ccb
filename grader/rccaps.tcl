# EFLAB: capacitance of the RC-extracted netlist, counted once (EFLAB specification §8.1, §8.4).
# Sourced by grader/views.tcl (inside Magic) and by the tests (tclsh); plain Tcl.
#
# Why.  Magic 8.3.629's `extresist` reads every coupling capacitor of a net into the net's
# node capacitance (resis/ResReadExt.c, ResReadCapacitor: "Coupling capacitors are added twice,
# moving the capacitance to the substrate", under ResOpt_Signal; reported upstream as
# RTimothyEdwards/magic issue #550) and spreads that total over the net's resistor nodes
# (.res.ext `rnode` lines).  ext2spice then writes the net's own substrate capacitance, those
# spread capacitances to the substrate, and the coupling capacitors as well.  In eflab__inv_1's
# RC netlist the capacitance between A and the substrate node was 0.498 fF against 0.279 fF in
# the C-only netlist of the same extraction; the 0.219 fF excess is exactly the sum of A's
# coupling capacitors (to VPWR, VGND, Y, VPB), which the RC netlist keeps as well.  Every
# resist-extracted net showed the same (read from build/char/views/eflab__inv_1/{c,rc}.spice).
#
# The correction.  The RC netlist's nets are its resistor-connected groups of nodes, each holding
# exactly one node of the C-only netlist (the net's name).  For every pair of nets, the
# capacitors of the RC netlist between them are scaled by one factor so that their sum equals
# the C-only netlist's capacitance between the same two nets; Magic's spread of a net's
# capacitance over its resistor nodes is kept in proportion.  The correction only accepts the
# form described above: a pair whose RC sum differs from the C-only sum by more than
# max_rel_diff must differ by the coupling total of one of its two nets (the capacitance Magic
# added) within max_rel_diff, else it is an error naming the pair; a pair present on one side
# only is an error.  Each net's total capacitance (the sum of every capacitor touching it) is
# then compared with the C-only netlist's (net_faults, within max_rel_diff).
namespace eval eflab::rccaps {
    # 1 %: the tolerance of the per-net total comparison (issue 7 of the project: "within 1 %").
    variable max_rel_diff 0.01
    # 1 aF: the slack of the form check in correct() (an excess equal to a net's coupling total),
    # per coupling capacitor of the net that the C-only netlist writes as exactly 0 (at least one).
    # ext2spice writes coupling capacitors under 1 aF as 0 (0.198 aF and 0.620 aF, read from the
    # .ext files of a planted fill-cell fault and of the inverter lab's starting layout, came out
    # as 0; 1.15 aF as 0.00115f), while extresist counts them into the excess.  The per-net
    # comparison (net_faults) has no such slack.
    variable form_abs_f 1e-18
}

proc eflab::rccaps::readfile {f} {
    if {![file exists $f]} { error "missing netlist $f" }
    set h [open $f]; set s [read $h]; close $h; return $s
}

# A SPICE value with an optional scale suffix (f p n u m k meg, a) -> number; error otherwise.
proc eflab::rccaps::value {s} {
    set t [string tolower $s]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?f?$} $t -> n suf]} {
        error "unparsed value '$s'"
    }
    set m [dict get {"" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} $suf]
    expr {double($n) * $m}
}

# Parse .subckt CELL of netlist text TEXT.  Returns dict: ports, caps (list of {name n1 n2 value}),
# res (list of {n1 n2}), nodes (the ports and every node an element names).
# Continuation lines are joined; any body line that is not a device (X), resistor (R) or
# capacitor (C) line, a comment or blank is an error, as is a C or R line without 4 fields.
proc eflab::rccaps::parse {text cell} {
    regsub -all {\n\+} $text " " text
    set in 0; set found 0
    set d [dict create ports {} caps {} res {} nodes {}]
    set nodes [dict create]
    foreach line [split $text \n] {
        set t [string trim $line]
        if {!$in} {
            if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $t -> name rest] && $name eq $cell} {
                set in 1; set found 1
                set ports {}
                foreach p $rest { if {[string first = $p] >= 0} break; lappend ports $p }
                dict set d ports $ports
                foreach p $ports { dict set nodes $p 1 }
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $t]} { set in 0; break }
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set f [regexp -all -inline {\S+} $t]
        switch -glob -- [string toupper [string index $t 0]] {
            C {
                if {[llength $f] != 4} { error "unparsed capacitor line: $t" }
                lassign $f n a b v
                dict lappend d caps [list $n $a $b [value $v]]
                dict set nodes $a 1; dict set nodes $b 1
            }
            R {
                if {[llength $f] != 4} { error "unparsed resistor line: $t" }
                lassign $f n a b v
                value $v
                dict lappend d res [list $a $b]
                dict set nodes $a 1; dict set nodes $b 1
            }
            X {
                # terminals: the fields before the first parameter, less the last (the model)
                set terms {}
                foreach x [lrange $f 1 end] { if {[string first = $x] >= 0} break; lappend terms $x }
                foreach x [lrange $terms 0 end-1] { dict set nodes $x 1 }
            }
            default { error "unparsed netlist line: $t" }
        }
    }
    if {!$found} { error "netlist has no .subckt $cell" }
    if {$in} { error "netlist: .subckt $cell has no .ends" }
    dict set d nodes [dict keys $nodes]
    return $d
}

# The representative of node N in union-find dict variable PV.
proc eflab::rccaps::find {pv n} {
    upvar $pv p
    while {[dict get $p $n] ne $n} { set n [dict get $p $n] }
    return $n
}

# Map each node of parsed RC netlist RC to its net: the one node of the C-only netlist's node
# set CNODES in its resistor-connected group.  A group that holds none is a net whose node
# extresist removed (a "killnode" record: a net with no wire, such as a diffusion-only node
# between two gates, keeps only nodes "<name less a trailing #>.t<k>" or ".n<k>"): it maps to the
# C-only node so named, when exactly one such node exists and appears nowhere else in the RC
# netlist.  Error when a group holds several nets, or none that can be so named.
proc eflab::rccaps::net_map {rc cnodes} {
    set parent [dict create]
    foreach n [dict get $rc nodes] { dict set parent $n $n }
    foreach r [dict get $rc res] {
        lassign $r a b
        set ra [find parent $a]; set rb [find parent $b]
        if {$ra ne $rb} { dict set parent $ra $rb }
    }
    set groups [dict create]
    foreach n [dict get $rc nodes] { dict lappend groups [find parent $n] $n }
    set cset [dict create]
    foreach n $cnodes { dict set cset $n 1 }
    set rcset [dict create]
    foreach n [dict get $rc nodes] { dict set rcset $n 1 }
    set map [dict create]
    dict for {root members} $groups {
        set named {}
        foreach m $members { if {[dict exists $cset $m]} { lappend named $m } }
        if {![llength $named]} {
            set cand {}
            foreach m $members {
                if {![regexp {^(.+)\.[tn][0-9]+$} $m -> base]} continue
                foreach b [list $base $base#] {
                    if {[dict exists $cset $b] && ![dict exists $rcset $b] && $b ni $cand} { lappend cand $b }
                }
            }
            if {[llength $cand] == 1} { set named $cand }
        }
        if {[llength $named] != 1} {
            error "RC netlist: resistor-connected nodes {[lsort $members]} hold [llength $named] nets of the C-only netlist ([lsort $named]), not one"
        }
        foreach m $members { dict set map $m [lindex $named 0] }
    }
    return $map
}

# Sum of capacitance per unordered net pair: dict "a b" (sorted) -> F.  MAP maps nodes to nets
# (identity when empty).  A capacitor within one net is an error.
proc eflab::rccaps::pair_sums {parsed {map {}}} {
    set s [dict create]
    foreach c [dict get $parsed caps] {
        lassign $c n a b v
        if {[dict size $map]} { set a [dict get $map $a]; set b [dict get $map $b] }
        if {$a eq $b} { error "capacitor $n lies within net $a" }
        set k [lsort [list $a $b]]
        dict set s $k [expr {([dict exists $s $k] ? [dict get $s $k] : 0.0) + $v}]
    }
    return $s
}

# Total capacitance per net (every capacitor touching it) from pair sums PS.
proc eflab::rccaps::net_totals {ps} {
    set t [dict create]
    dict for {k v} $ps {
        foreach n $k { dict set t $n [expr {([dict exists $t $n] ? [dict get $t $n] : 0.0) + $v}] }
    }
    return $t
}

proc eflab::rccaps::reldiff {a b} {
    if {$a == 0 && $b == 0} { return 0.0 }
    expr {abs($a - $b) / max(abs($a), abs($b))}
}

# Faults of the per-net comparison: for each net of the C-only netlist CTEXT, its total
# capacitance in the RC netlist RCTEXT (resistor nodes counted to their net) must lie within
# max_rel_diff of the C-only total.  Returns a list of messages (empty: every net agrees).
proc eflab::rccaps::net_faults {rctext ctext cell} {
    variable max_rel_diff
    set c [parse $ctext $cell]
    set rc [parse $rctext $cell]
    set map [net_map $rc [dict get $c nodes]]
    set tc [net_totals [pair_sums $c]]
    set trc [net_totals [pair_sums $rc $map]]
    set faults {}
    foreach n [lsort [dict keys [dict merge $tc $trc]]] {
        set a [expr {[dict exists $tc $n] ? [dict get $tc $n] : 0.0}]
        set b [expr {[dict exists $trc $n] ? [dict get $trc $n] : 0.0}]
        if {[reldiff $a $b] > $max_rel_diff} {
            lappend faults [format "net %s: %.5g fF in the RC netlist, %.5g fF in the C-only netlist (%+.2f %%, limit %.0f %%)" \
                $n [expr {$b * 1e15}] [expr {$a * 1e15}] [expr {100.0 * ($b - $a) / ($a != 0 ? $a : $b)}] [expr {100 * $max_rel_diff}]]
        }
    }
    return $faults
}

# The node of NODES with the largest capacitance in NCAP (node -> F; absent counts 0); the first
# in sorted order among equals.
proc eflab::rccaps::largest {ncap nodes} {
    set best [lindex [lsort $nodes] 0]
    foreach n [lsort $nodes] {
        set v [expr {[dict exists $ncap $n] ? [dict get $ncap $n] : 0.0}]
        set bv [expr {[dict exists $ncap $best] ? [dict get $ncap $best] : 0.0}]
        if {$v > $bv} { set best $n }
    }
    return $best
}

# Corrected RC netlist text (see the file header).  RCTEXT, CTEXT: Magic's RC and C-only
# netlists of CELL from the same extraction.  Returns the corrected text; errors name the fault.
# A net whose node extresist removed (net_map) loses its coupling capacitors in Magic's RC
# netlist and keeps their total to the substrate on its remaining nodes: each such coupling
# capacitor of the C-only netlist is restored, spread over the net's remaining nodes in
# proportion to their capacitance (to the other net's own node, or to its largest remaining node
# when that net lost its node too), before the pairs are scaled; a pair whose C-only capacitance
# is zero or absent is then scaled to nothing and its capacitors are left out.
proc eflab::rccaps::correct {rctext ctext cell} {
    variable max_rel_diff
    variable form_abs_f
    set c [parse $ctext $cell]
    set rc [parse $rctext $cell]
    set map [net_map $rc [dict get $c nodes]]
    set pc [pair_sums $c]
    set prc [pair_sums $rc $map]
    # nets whose node is gone, and the capacitance on each remaining node
    set present [dict create]
    foreach n [dict get $rc nodes] { dict set present $n 1 }
    set members [dict create]
    dict for {n net} $map { if {![dict exists $present $net]} { dict lappend members $net $n } }
    set ncap [dict create]
    foreach x [dict get $rc caps] {
        lassign $x - a b v
        foreach n [list $a $b] { dict set ncap $n [expr {([dict exists $ncap $n] ? [dict get $ncap $n] : 0.0) + $v}] }
    }
    set extra {}
    set k 0
    foreach key [lsort [dict keys $pc]] {
        if {[dict exists $prc $key]} continue
        set v [dict get $pc $key]
        if {$v == 0} continue
        lassign $key p q
        if {[dict exists $members $p]} {
            set gone $p; set other $q
        } elseif {[dict exists $members $q]} {
            set gone $q; set other $p
        } else {
            error "RC netlist: no capacitance between [join $key { and }], the C-only netlist has [format %.5g [expr {$v*1e15}]] fF"
        }
        set onode [expr {[dict exists $members $other] ? [largest $ncap [dict get $members $other]] : $other}]
        set nodes [lsort [dict get $members $gone]]
        set w 0.0
        foreach n $nodes { set w [expr {$w + ([dict exists $ncap $n] ? [dict get $ncap $n] : 0.0)}] }
        foreach n $nodes {
            set f [expr {$w > 0 ? ([dict exists $ncap $n] ? [dict get $ncap $n] : 0.0) / $w : 1.0 / [llength $nodes]}]
            if {$f == 0} continue
            lappend extra [list Crestored[incr k] $n $onode [expr {$v * $f}]]
        }
    }
    dict set rc caps [concat [dict get $rc caps] $extra]
    set prc [pair_sums $rc $map]
    # coupling total of each net = its C-only total less its capacitance to the net it pairs with
    set tc [net_totals $pc]
    # coupling capacitors written as 0, per net (the form check's slack)
    set nzero [dict create]
    foreach x [dict get $c caps] {
        lassign $x - a b v
        if {$v == 0} { dict incr nzero $a; dict incr nzero $b }
    }
    set scale [dict create]
    foreach key [lsort [dict keys [dict merge $pc $prc]]] {
        if {![dict exists $prc $key]} {
            if {[dict get $pc $key] == 0} continue
            error "RC netlist: no capacitance between [join $key { and }], the C-only netlist has [format %.5g [expr {[dict get $pc $key]*1e15}]] fF"
        }
        set a [expr {[dict exists $pc $key] ? [dict get $pc $key] : 0.0}]
        set b [dict get $prc $key]
        if {[reldiff $a $b] > $max_rel_diff} {
            set ok 0
            foreach n $key {
                if {![dict exists $tc $n]} continue
                set couple [expr {[dict get $tc $n] - $a}]
                set slack [expr {$form_abs_f * max(1, [dict exists $nzero $n] ? [dict get $nzero $n] : 0)}]
                if {$couple > 0 && ([reldiff [expr {$b - $a}] $couple] <= $max_rel_diff \
                        || abs($b - $a - $couple) <= $slack)} { set ok 1 }
            }
            if {!$ok} {
                if {![dict exists $pc $key]} {
                    error "RC netlist: capacitance between [join $key { and }] is absent from the C-only netlist"
                }
                error [format "RC netlist: capacitance between %s is %.5g fF against %.5g fF in the C-only netlist, and the excess is not the coupling total of either net" \
                    [join $key { and }] [expr {$b*1e15}] [expr {$a*1e15}]]
            }
        }
        dict set scale $key [expr {$b > 0 ? $a / $b : 0.0}]
    }
    # rewrite the capacitor lines of the body; restored capacitors go before .ends
    set out {}
    set in 0
    regsub -all {\n\+} $rctext " " rctext
    foreach line [split $rctext \n] {
        set t [string trim $line]
        if {!$in} {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $t -> name] && $name eq $cell} { set in 1 }
            lappend out $line
            continue
        }
        if {[regexp -nocase {^\.ends} $t]} {
            foreach x $extra {
                lassign $x n a b v
                set key [lsort [list [dict get $map $a] [dict get $map $b]]]
                set nv [expr {$v * [dict get $scale $key]}]
                if {$nv > 0} { lappend out [format "%s %s %s %.6gf" $n $a $b [expr {$nv * 1e15}]] }
            }
            set in 0; lappend out $line; continue
        }
        if {[string toupper [string index $t 0]] eq "C"} {
            lassign [regexp -all -inline {\S+} $t] n a b v
            set key [lsort [list [dict get $map $a] [dict get $map $b]]]
            set nv [expr {[value $v] * [dict get $scale $key]}]
            if {$nv > 0 || [value $v] == 0} { lappend out [format "%s %s %s %.6gf" $n $a $b [expr {$nv * 1e15}]] }
            continue
        }
        lappend out $line
    }
    set text [join $out \n]
    set faults [net_faults $text $ctext $cell]
    if {[llength $faults]} { error "RC netlist after the correction: [join $faults {; }]" }
    return $text
}
