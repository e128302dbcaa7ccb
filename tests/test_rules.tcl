source [file join [file dirname [file normalize [info script]]] lib.tcl]
# Relaxed-rule table, relaxed-rule check and double-cut check (EFLAB specification §3.3, §3.4).
#   template.rule-table/...  table content, kit values read from the kit's own rule sources,
#                            margins, grader/relaxed_check.py on generated GDS cases, the
#                            relaxed_rules grader check
#   template.double-cut/...  grader/double_cut.py on generated GDS cases, the double_cuts check
# GDS cases: tests/cases/rules/gen_cases.py, written at test time into build/tests/.

namespace eval ::rt {
    variable root $::eflab::test::root
    variable py   [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]
    variable pdk  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    variable cases_dir [file join $::eflab::test::cases rules]
}
source [file join $::rt::root template rules.tcl]
source [file join $::rt::root grader lib.tcl]
source [file join $::rt::root grader checks rules.tcl]

# ------------------------------------------------------------------ kit rule sources
proc ::rt::kit_file {which} {
    variable pdk
    if {$pdk eq ""} { error "PDK_ROOT is not set" }
    switch $which {
        magic { file join $pdk sky130A libs.tech magic sky130A.tech }
        lydrc { file join $pdk sky130A libs.tech klayout drc sky130A.lydrc }
        mr    { file join $pdk sky130A libs.tech klayout drc sky130A_mr.drc }
    }
}

# Magic tech file: {rule {{statement value_um} ...} ...} from the drc section.  Values are in
# nm (areas nm^2); the rule name is the parenthesised text at the end of the message.
proc ::rt::read_magic {file} {
    set h [open $file]; set s [read $h]; close $h
    set s [string map [list "\\\n" " "] $s]
    set in 0; set out [dict create]
    foreach line [split $s \n] {
        set t [string trim $line]
        if {!$in} { if {$t eq "drc"} { set in 1 }; continue }
        if {$t eq "end"} break
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(.*?)\s*"(.*)"\s*$} $t -> kw args msg]} continue
        if {![regexp {\(([^()]+)\)\s*$} $msg -> name]} continue
        set a [regexp -all -inline {\S+} $args]
        switch $kw {
            width - area { set v [lindex $a 1] }
            spacing - surround - overhang - extend - edge4way { set v [lindex $a 2] }
            default continue
        }
        if {![string is double -strict $v]} continue
        set v [expr {$kw eq "area" ? $v / 1.0e6 : $v / 1000.0}]
        dict lappend out $name [list [regsub -all {\s+} "$kw $args" " "] $v]
    }
    if {!$in} { error "$file has no drc section" }
    if {[dict size $out] == 0} { error "$file: no rule read from the drc section" }
    return $out
}

# KLayout deck: {rule {{statement value_um} ...}} from .output("NAME", "MESSAGE") lines; the value
# is the number before "um" at the end of the message, and when the statement has numeric
# arguments it must be one of them.
proc ::rt::read_klayout {file} {
    set h [open $file]; set s [read $h]; close $h
    set out [dict create]
    foreach line [split $s \n] {
        if {[string index [string trim $line] 0] eq "#"} continue
        if {![regexp {^(.*)\.output\(\s*"([^"]+)"\s*,\s*['"]([^'"]*)['"]} $line -> code name msg]} continue
        set nums [regexp -all -inline {:\s*([0-9]*\.?[0-9]+)\s*um} $msg]
        if {![llength $nums]} continue
        set v [lindex $nums end]
        set args {}
        foreach {- a} [regexp -all -inline {[(,]\s*(-?[0-9]*\.?[0-9]+)\s*(?=[,)])} [string map {.. ,} $code]] {
            lappend args $a
        }
        if {[llength $args]} {
            set ok 0
            foreach a $args { if {abs($a - $v) < 1e-9} { set ok 1 } }
            if {!$ok} { set v "inconsistent: message $v, code $args" }
        }
        dict lappend out $name [list [string trim $line] $v]
    }
    if {[dict size $out] == 0} { error "$file: no .output rule read" }
    return $out
}

proc ::rt::locators {} {
    variable cases_dir
    set h [open [file join $cases_dir kit_locators.tsv]]; set s [read $h]; close $h
    set out [dict create]
    foreach line [split $s \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {[llength $f] != 4} { error "kit_locators.tsv: bad line '$line'" }
        dict lappend out [lindex $f 0] [lrange $f 1 3]
    }
    return $out
}

# Compare the kit values of TABLE (name -> entry, as eflab::rules::table) with the sources
# (dict magic|lydrc|mr -> file).  Returns a list of problems; empty when every value matches.
proc ::rt::compare {table files} {
    set src [dict create]; set problems {}
    foreach {k f} $files {
        if {[catch {
            dict set src $k [expr {$k eq "magic" ? [read_magic $f] : [read_klayout $f]}]
        } err]} {
            lappend problems "source $k ($f) cannot be read: $err"
        }
    }
    set locs [locators]
    foreach name [dict keys $table] {
        set kit [lindex [dict get $table $name] 2]
        if {[dict exists $locs $name]} {
            set want [dict get $locs $name]
        } else {
            set want {}
            foreach k {magic lydrc mr} { lappend want [list $k $name - optional] }
        }
        set found 0
        foreach l $want {
            lassign $l k kname sel optional
            if {![dict exists $src $k]} {
                if {$optional eq ""} { lappend problems "$name: source $k not available" }
                continue
            }
            set vals {}
            if {[dict exists $src $k $kname]} {
                foreach sv [dict get $src $k $kname] {
                    lassign $sv stmt v
                    if {$sel eq "-" || [string first $sel $stmt] >= 0} { lappend vals $v }
                }
            }
            if {![llength $vals]} {
                if {$optional eq ""} { lappend problems "$name: '$kname' not found in $k" }
                continue
            }
            incr found
            foreach v [lsort -unique $vals] {
                if {![string is double -strict $v] || abs($v - $kit) > 1e-9} {
                    lappend problems "$name: $k '$kname' gives $v, table kit value $kit"
                }
            }
        }
        if {!$found} { lappend problems "$name: found in no kit rule source" }
    }
    return $problems
}

proc ::rt::kit_files {} {
    dict create magic [kit_file magic] lydrc [kit_file lydrc] mr [kit_file mr]
}

# Margin problems of TABLE: relaxed = kit + 0.02 (linear), kit * 1.20 (area), kit (cut size).
proc ::rt::margin_problems {table} {
    set lin  [::eflab::test::spec 3.3.margin_linear_um]
    set area [::eflab::test::spec 3.3.margin_area_fraction]
    set problems {}
    foreach {name e} $table {
        lassign $e kind layers kit margin relaxed
        switch $kind {
            width - space - enclosure - extension { set m $lin;  set r [expr {$kit + $lin}] }
            area                                   { set m $area; set r [expr {$kit * (1.0 + $area)}] }
            exact_size                             { set m 0;     set r $kit }
            default { lappend problems "$name: unknown kind $kind"; continue }
        }
        if {abs($margin - $m) > 1e-12} { lappend problems "$name: margin $margin, spec [format %g $m]" }
        if {abs($relaxed - $r) > 1e-9} { lappend problems "$name: relaxed $relaxed, expected [format %g $r]" }
    }
    return $problems
}

# ------------------------------------------------------------------ GDS cases and checkers
proc ::rt::cases {} {
    variable cdir
    if {![info exists cdir]} {
        set cdir [::eflab::test::scratch rules_cases]
        lassign [::eflab::test::run $::rt::py [file join $::rt::cases_dir gen_cases.py] $cdir] rc out
        if {$rc} { error "gen_cases.py failed: $out" }
        eflab::rules::write_tsv [file join $cdir rules.tsv]
    }
    return $cdir
}

# Run a checker; returns dict rc, lines, last, fails (names of failing rules / overlaps).
proc ::rt::check {script gds top {tsv ""}} {
    set d [cases]
    if {$tsv eq ""} { set tsv [file join $d rules.tsv] }
    lassign [::eflab::test::run $::rt::py [file join $::rt::root grader $script] $tsv $gds $top] rc out
    # exec appends this line when the exit status is not 0
    set lines [lsearch -all -inline -exact -not [split [string trim $out] \n] "child process exited abnormally"]
    set fails {}
    foreach l $lines {
        if {[regexp {^RULE (\S+) FAIL} $l -> n]} { lappend fails $n }
        if {[regexp {^DOUBLECUT (\S+) FAIL \S+ \d+/\d+$} $l -> n]} { lappend fails $n }
    }
    dict create rc $rc lines $lines last [lindex $lines end] fails $fails
}
proc ::rt::relaxed {case} {
    set d [cases]
    check relaxed_check.py [file join $d $case.gds] $case
}
proc ::rt::dcut {case} {
    set d [cases]
    check double_cut.py [file join $d $case.gds] $case
}
proc ::rt::summary {r} { list [dict get $r rc] [dict get $r last] [dict get $r fails] }

# ================================================================== table
test template.rule-table/entries-complete {every entry has a known kind, layers, numbers} -body {
    set bad {}
    foreach n [eflab::rules::names] {
        set e [eflab::rules::get $n]
        if {[dict get $e kind] ni $eflab::rules::kinds} { lappend bad "$n kind" }
        if {![llength [dict get $e layers]]} { lappend bad "$n layers" }
        foreach k {kit margin relaxed} {
            if {![string is double -strict [dict get $e $k]]} { lappend bad "$n $k" }
        }
    }
    list [expr {[llength [eflab::rules::names]] >= 40}] $bad
} -result {1 {}}

test template.rule-table/covers-required-rules {the rules the cells' layers touch are in the table} -body {
    set missing {}
    foreach n {difftap.1 difftap.2 difftap.3 difftap.8 difftap.9 difftap.10 difftap.11 nwell.1
               poly.1a poly.2 poly.7 poly.8 licon.1 licon.2 licon.5a licon.7 licon.8 licon.11
               licon.14 nsd.5a psd.5a li.1 li.3 li.5 li.6 ct.1 ct.2 m1.1 m1.2 m1.4 m1.5 m1.6
               lvtn.1a lvtn.2 lvtn.3a lvtn.4b} {
        if {[catch {eflab::rules::get $n}]} { lappend missing $n }
    }
    set missing
} -result {}

test template.rule-table/get-unknown-errors {get of a rule not in the table is an error} -body {
    list [catch {eflab::rules::get nosuch.1} m] $m
} -result {1 {no relaxed rule named 'nosuch.1'}}

test template.rule-table/write-tsv {write_tsv writes a header and one line per rule} -body {
    set d [::eflab::test::scratch rules_tsv]
    set f [eflab::rules::write_tsv [file join $d r.tsv]]
    set lines [split [string trim [::eflab::test::readfile $f]] \n]
    list [lindex $lines 0] [expr {[llength $lines] - 1 == [llength [eflab::rules::names]]}] \
        [lindex $lines [expr {[lsearch [eflab::rules::names] li.5] + 1}]]
} -result [list "name\tkind\tlayers\tkit\tmargin\trelaxed\topt" 1 "li.5\tenclosure\t67/20 66/44\t0.08\t0.02\t0.10\topposite"]

test template.rule-table/margins {relaxed = kit + 0.02 um, kit * 1.20 for areas, kit for cut sizes} -body {
    ::rt::margin_problems $eflab::rules::table
} -result {}

test template.rule-table/margin-wrong-relaxed-fails {a relaxed value off by 0.01 is caught} -body {
    set t $eflab::rules::table
    dict set t li.1 [lreplace [dict get $t li.1] 4 4 0.18]
    ::rt::margin_problems $t
} -result {{li.1: relaxed 0.18, expected 0.19}}

test template.rule-table/margin-wrong-kind-margin-fails {an area with a linear margin and a cut size with a margin are caught} -body {
    set t $eflab::rules::table
    dict set t m1.6 [lreplace [dict get $t m1.6] 3 4 0.02 0.103]
    dict set t ct.1 [lreplace [dict get $t ct.1] 3 4 0.02 0.19]
    lsort [::rt::margin_problems $t]
} -result {{ct.1: margin 0.02, spec 0} {ct.1: relaxed 0.19, expected 0.17} {m1.6: margin 0.02, spec 0.2} {m1.6: relaxed 0.103, expected 0.0996}}

# ================================================================== kit values from the kit
test template.rule-table/kit-values-match-kit-sources {every kit value equals the kit's Magic tech file and KLayout decks} -body {
    ::rt::compare $eflab::rules::table [::rt::kit_files]
} -result {}

test template.rule-table/kit-source-altered-value-fails {a copy of the Magic tech file with diff/tap.3 at 280 nm fails the comparison} -body {
    set d [::eflab::test::scratch rules_kit_altered]
    set h [open [::rt::kit_file magic]]; set s [read $h]; close $h
    set n [regsub {(\n spacing alldifflv,var,varhvt,corenvar,corepvar,fomfill \\\n\s+alldifflv,var,varhvt,corenvar,corepvar,fomfill) 270 } $s {\1 280 } s]
    ::eflab::test::writefile [file join $d sky130A.tech] $s
    set files [::rt::kit_files]
    dict set files magic [file join $d sky130A.tech]
    set p [::rt::compare $eflab::rules::table $files]
    list [expr {$n > 0}] $p
} -result {1 {{difftap.3: magic 'diff/tap.3' gives 0.28, table kit value 0.27}}}

test template.rule-table/kit-source-garbled-fails {a Magic tech file cut before its drc section fails the comparison} -body {
    set d [::eflab::test::scratch rules_kit_garbled]
    set h [open [::rt::kit_file magic]]; set s [read $h]; close $h
    ::eflab::test::writefile [file join $d sky130A.tech] [string range $s 0 [expr {[string first "\ndrc\n" $s] - 1}]]
    set files [::rt::kit_files]
    dict set files magic [file join $d sky130A.tech]
    set p [::rt::compare $eflab::rules::table $files]
    list [string match "source magic * cannot be read: *has no drc section" [lindex $p 0]] \
        [expr {"licon.5c: source magic not available" in $p}] [expr {[llength $p] > 10}]
} -result {1 1 1}

test template.rule-table/kit-source-missing-fails {a missing KLayout deck fails the comparison} -body {
    set files [::rt::kit_files]
    dict set files lydrc [file join [::eflab::test::scratch rules_kit_missing] sky130A.lydrc]
    set p [::rt::compare $eflab::rules::table $files]
    list [string match "source lydrc * cannot be read: *" [lindex $p 0]] \
        [expr {"licon.15: source lydrc not available" in $p}] [expr {"licon.15: found in no kit rule source" in $p}]
} -result {1 1 1}

test template.rule-table/kit-deck-inconsistent-fails {a KLayout deck copy whose difftap.3 message disagrees with its code fails} -body {
    set d [::eflab::test::scratch rules_kit_deck]
    set h [open [::rt::kit_file mr]]; set s [read $h]; close $h
    set s [string map {"difftap.3 : min. difftap spacing : 0.27um" "difftap.3 : min. difftap spacing : 0.28um"} $s]
    ::eflab::test::writefile [file join $d sky130A_mr.drc] $s
    set files [::rt::kit_files]
    dict set files mr [file join $d sky130A_mr.drc]
    ::rt::compare $eflab::rules::table $files
} -result {{difftap.3: mr 'difftap.3' gives inconsistent: message 0.28, code 0.27, table kit value 0.27}}

test template.rule-table/table-wrong-kit-value-fails {a table kit value that differs from the kit is caught} -body {
    set t $eflab::rules::table
    dict set t poly.8 [lreplace [dict get $t poly.8] 2 2 0.12]
    ::rt::compare $t [::rt::kit_files]
} -result {{poly.8: magic 'poly.8' gives 0.13, table kit value 0.12} {poly.8: lydrc 'poly.8' gives 0.13, table kit value 0.12}}

test template.rule-table/unknown-rule-name-fails {a rule name found in no kit source fails} -body {
    set t $eflab::rules::table
    dict set t nosuch.7 {width {66/20} 0.15 0.02 0.17 {} "made up"}
    ::rt::compare $t [::rt::kit_files]
} -result {{nosuch.7: found in no kit rule source}}

# ================================================================== relaxed_check.py
test template.rule-table/relaxed-base-passes {the base case, at the relaxed values, passes every rule} -body {
    set r [::rt::relaxed base]
    set n 0
    foreach l [dict get $r lines] { if {[regexp {^RULE \S+ PASS 0 -$} $l]} { incr n } }
    list [dict get $r rc] [dict get $r last] [expr {$n == [llength [eflab::rules::names]]}]
} -result {0 {RELAXED PASS 0} 1}

# Each case moves one dimension 0.005 um past the relaxed value: only that rule fails.
foreach {case rule what} {
    li1_w_m       li.1       {width 0.185}
    m1_s_m        m1.2       {spacing 0.155}
    nw_s_m        difftap.9  {separation of two layers 0.355}
    m1_e_m        m1.4       {enclosure 0.045}
    li5_m         li.5       {enclosure on opposite sides 0.095}
    poly8_m       poly.8     {extension 0.145}
    poly7_m       poly.7     {extension 0.265}
    m1_a_m        m1.6       {area 0.0984}
    licon1_big    licon.1    {cut 0.17 x 0.175}
    licon1_small  licon.1    {cut 0.165 x 0.17}
    gatew_m       difftap.2  {transistor width 0.435}
    poly4_touch   poly.4     {field poly touching diffusion away from the gate}
    lvtn_enc_m    lvtn.4b    {lvtn enclosure of its gate 0.195}
    lvtn_gap_m    lvtn.3a    {lvtn spacing to a gate outside it 0.195}
    lvtn_w_m      lvtn.1a    {lvtn width 0.395}
    lvtn_s_m      lvtn.2     {lvtn spacing 0.395}
} {
    test template.rule-table/relaxed-$case-fails "$what: only $rule fails" -body [list \
        apply {{c} {::rt::summary [::rt::relaxed $c]}} $case] -result [list 1 "RELAXED FAIL [expr {$case eq "gatew_m" ? 2 : 1}]" [list $rule]]
}

# Past the kit value: the rule fails (other rules may fail too).
foreach {case rule} {
    li1_w_kit li.1  m1_s_kit m1.2  nw_s_kit difftap.9  m1_e_kit m1.4  li5_kit li.5
    poly8_kit poly.8  poly7_kit poly.7  m1_a_kit m1.6  gatew_kit difftap.2
    lvtn_enc_kit lvtn.4b  lvtn_gap_kit lvtn.3a  lvtn_w_kit lvtn.1a  lvtn_s_kit lvtn.2
} {
    test template.rule-table/relaxed-$case-fails "just past the kit value of $rule fails" -body [list \
        apply {{case rule} {
            set r [::rt::relaxed $case]
            list [dict get $r rc] [string match "RELAXED FAIL *" [dict get $r last]] [expr {$rule in [dict get $r fails]}]
        }} $case $rule] -result {1 1 1}
}

# Exactly at the relaxed value: passes (the base case holds the others at their limits).
foreach {case what} {nw_s_p {separation 0.36} poly7_p {extension 0.27} gatew_p {transistor width 0.44, layers missing}
                     lvtn_p {lvtn enclosure of its gate, spacing to a gate outside it, width and spacing at 0.40/0.20}} {
    test template.rule-table/relaxed-$case-passes "$what passes" -body [list \
        apply {{c} {::rt::summary [::rt::relaxed $c]}} $case] -result {0 {RELAXED PASS 0} {}}
}

# poly.1a on field poly and the gate-continuation zone (EFLAB specification, §3.3 revision 2, as
# read in template/rules.tcl): limit cases on each side.  Only the named rule fails.
foreach {case rule what} {
    fpw_0v165          poly.1a {field poly wire 0.165 um wide}
    fpw_diag_m         poly.1a {field poly joined corner to corner, 0.163 um across (euclidean only)}
    g15_neck_m         poly.1a {0.15 um gate with its gate-wide neck 0.155 um long, E + 0.005}
    g15_cap_m          poly.1a {0.15 um gate with its gate-wide end cap 0.155 um long, E + 0.005}
    g15_beside         poly.1a {0.15 um gate, poly 0.16 um wide beside the zone}
    g15_neck_0v090     poly.4  {0.15 um gate whose poly widens 0.09 um from the diffusion}
    g15_widen_at_diff  poly.4  {0.15 um gate whose poly widens at the diffusion edge}
} {
    test template.rule-table/relaxed-$case-fails "$what: only $rule fails" -body [list \
        apply {{c} {
            set r [::rt::relaxed $c]
            list [dict get $r rc] [string match "RELAXED FAIL *" [dict get $r last]] [dict get $r fails]
        }} $case] -result [list 1 1 [list $rule]]
}
foreach {case what} {
    fpw_0v170   {field poly wire 0.170 um wide (the relaxed width)}
    fpw_0v175   {field poly wire 0.175 um wide}
    fpw_diag_p  {field poly joined corner to corner, 0.177 um across}
    g15_ok      {0.15 um gate, gate-wide neck 0.095 um (relaxed poly.4) widening 0.01 um each side, end cap 0.15 um}
    g15_neck_e  {0.15 um gate, gate-wide neck exactly E = 0.15 um}
    g15_side    {0.15 um gate, neck 0.095 um, widening 0.02 um on one side}
    g145        {0.145 um gate (below the kit minimum L): gate length is the kit DRC's, not this checker's}
} {
    test template.rule-table/relaxed-$case-passes "$what passes" -body [list \
        apply {{c} {::rt::summary [::rt::relaxed $c]}} $case] -result {0 {RELAXED PASS 0} {}}
}

test template.rule-table/poly1a-entry-zone-from-table {poly.1a is checked outside diffusion with the zone named by poly.4 and poly.8, not a typed length} -body {
    set opt [split [dict get [eflab::rules::get poly.1a] opt] ,]
    list [lsort $opt] [dict get [eflab::rules::get poly.1a] relaxed]
} -result {{gate_zone=poly.4|poly.8 outside=65/20} 0.17}

test template.rule-table/relaxed-zone-length-follows-table {with relaxed poly.4 at 0.155 in a copy of the table, E = 0.155 and the 0.155 um neck passes} -body {
    set d [::eflab::test::scratch rules_zone_len]
    set lines {}
    foreach l [split [string trim [::eflab::test::readfile [file join [::rt::cases] rules.tsv]]] \n] {
        if {[string match "poly.4\t*" $l]} { set f [split $l \t]; lset f 5 0.155; set l [join $f \t] }
        lappend lines $l
    }
    ::eflab::test::writefile [file join $d rules.tsv] "[join $lines \n]\n"
    set r [::rt::check relaxed_check.py [file join [::rt::cases] g15_neck_m.gds] g15_neck_m [file join $d rules.tsv]]
    list [::rt::summary $r] [::rt::summary [::rt::relaxed g15_neck_m]]
} -result {{0 {RELAXED PASS 0} {}} {1 {RELAXED FAIL 3} poly.1a}}

# The kit's Magic DRC (drc(full)) on the same cases: it bounds the gate length (poly.1a at the kit's
# 0.15 um flags the 0.145 um gate) and flags the poly that widens at the diffusion edge (poly.4); the
# 0.15 um gate with its neck shows no poly rule.  A lone cell with no tap shows LU.2 (toolchain note),
# which is left out here.
proc ::rt::magic_drc {cases} {
    set d [::eflab::test::scratch rules_magic_drc]
    set scr [file join $d drc.tcl]
    ::eflab::test::writefile $scr {
        foreach c $::env(RT_CASES) {
            gds read [file join $::env(RT_DIR) $c.gds]
            load $c
            select top cell
            drc on; drc style drc(full); drc euclidean on; drc check; drc catchup
            set names {}
            foreach {msg boxes} [drc listall why] {
                if {[regexp {\(([^()]+)\)\s*$} $msg -> n] && $n ne "LU.2"} { lappend names $n }
            }
            puts "MAGICDRC $c [lsort -unique $names]"
        }
        quit -noprompt
    }
    lassign [::eflab::test::run env RT_CASES=$cases RT_DIR=[::rt::cases] magic -dnull -noconsole \
        -rcfile [file join $::rt::pdk sky130A libs.tech magic sky130A.magicrc] $scr < /dev/null] rc out
    set r [dict create]
    foreach l [split $out \n] { if {[regexp {^MAGICDRC (\S+) ?(.*)$} $l -> c n]} { dict set r $c $n } }
    foreach c $cases { if {![dict exists $r $c]} { error "Magic gave no result for $c (exit $rc): [string range $out end-400 end]" } }
    return $r
}
test template.rule-table/kit-magic-drc-bounds-gate-length {Magic drc(full): the 0.145 um gate fails poly.1a, widening at the diffusion edge fails poly.4, the 0.15 um gate with its neck and the one-sided widening are clean} -body {
    set r [::rt::magic_drc {g145 g15_widen_at_diff g15_ok g15_neck_e g15_side}]
    list [dict get $r g145] [dict get $r g15_widen_at_diff] [dict get $r g15_ok] [dict get $r g15_neck_e] [dict get $r g15_side]
} -result {poly.1a poly.4 {} {} {}}

test template.rule-table/relaxed-missing-gds-errors {a missing GDS is an error, not a pass} -body {
    set r [::rt::check relaxed_check.py [file join [::rt::cases] nosuch.gds] nosuch]
    list [dict get $r rc] [string match "ERROR cannot read GDS*" [dict get $r last]]
} -result {2 1}

test template.rule-table/relaxed-garbled-gds-errors {a garbled GDS is an error} -body {
    set d [::eflab::test::scratch rules_garbled_gds]
    set h [open [file join [::rt::cases] base.gds] rb]; set b [read $h]; close $h
    set h [open [file join $d base.gds] wb]; puts -nonewline $h [string range $b 0 200]; close $h
    set r [::rt::check relaxed_check.py [file join $d base.gds] base]
    list [dict get $r rc] [string match "ERROR *" [dict get $r last]]
} -result {2 1}

test template.rule-table/relaxed-wrong-top-errors {a top cell the GDS does not hold is an error} -body {
    set r [::rt::check relaxed_check.py [file join [::rt::cases] base.gds] nosuch]
    list [dict get $r rc] [string match "ERROR GDS *base.gds has no cell nosuch" [dict get $r last]]
} -result {2 1}

foreach {tag text} {
    missing   ""
    header    "rule\tkind\n"
    fields    "name\tkind\tlayers\tkit\tmargin\trelaxed\topt\nli.1\twidth\t67/20\t0.17\n"
    kind      "name\tkind\tlayers\tkit\tmargin\trelaxed\topt\nli.1\tlength\t67/20\t0.17\t0.02\t0.19\t-\n"
    layer     "name\tkind\tlayers\tkit\tmargin\trelaxed\topt\nli.1\twidth\t67/20&\t0.17\t0.02\t0.19\t-\n"
    number    "name\tkind\tlayers\tkit\tmargin\trelaxed\topt\nli.1\twidth\t67/20\t0.17\t0.02\tx\t-\n"
    empty     "name\tkind\tlayers\tkit\tmargin\trelaxed\topt\n"
    option    "name\tkind\tlayers\tkit\tmargin\trelaxed\topt\nli.1\twidth\t67/20\t0.17\t0.02\t0.19\tnosuch\n"
    optvalue  "name\tkind\tlayers\tkit\tmargin\trelaxed\topt\nli.1\twidth\t67/20\t0.17\t0.02\t0.19\teach=1\n"
    optrepeat "name\tkind\tlayers\tkit\tmargin\trelaxed\topt\npoly.1a\twidth\t66/20\t0.15\t0.02\t0.17\toutside=65/20,outside=65/20\n"
    outlayer  "name\tkind\tlayers\tkit\tmargin\trelaxed\topt\npoly.1a\twidth\t66/20\t0.15\t0.02\t0.17\toutside=65/\n"
    outspace  "name\tkind\tlayers\tkit\tmargin\trelaxed\topt\npoly.2\tspace\t66/20\t0.21\t0.02\t0.23\toutside=65/20\n"
    zonealone "name\tkind\tlayers\tkit\tmargin\trelaxed\topt\npoly.8\textension\t66/20 65/20\t0.13\t0.02\t0.15\t-\npoly.1a\twidth\t66/20\t0.15\t0.02\t0.17\tgate_zone=poly.8\n"
    zonerule  "name\tkind\tlayers\tkit\tmargin\trelaxed\topt\npoly.8\textension\t66/20 65/20\t0.13\t0.02\t0.15\t-\npoly.1a\twidth\t66/20\t0.15\t0.02\t0.17\toutside=65/20,gate_zone=poly.4|poly.8\n"
    zoneempty "name\tkind\tlayers\tkit\tmargin\trelaxed\topt\npoly.1a\twidth\t66/20\t0.15\t0.02\t0.17\toutside=65/20,gate_zone=\n"
} {
    test template.rule-table/relaxed-rules-$tag-errors "a rules file ($tag) that is missing or garbled is an error" -body [list \
        apply {{tag text} {
            set d [::eflab::test::scratch rules_tsv_$tag]
            set f [file join $d rules.tsv]
            if {$tag ne "missing"} { ::eflab::test::writefile $f $text }
            set r [::rt::check relaxed_check.py [file join [::rt::cases] base.gds] base $f]
            list [dict get $r rc] [string match "ERROR *" [dict get $r last]] [lsearch -glob [dict get $r lines] "RELAXED *"]
        }} $tag $text] -result {2 1 -1}
}

# ================================================================== double_cut.py
test template.double-cut/base-passes {two cuts where two fit, one where they do not: pass} -body {
    set r [::rt::dcut base]
    list [dict get $r rc] [dict get $r last] [llength [lsearch -all -glob [dict get $r lines] "DOUBLECUT * PASS * 2/2"]]
} -result {0 {DOUBLECUT PASS 0} 3}

foreach {case kind what} {
    dc_diff_one  licon_diff {source contact: li1 0.53 tall holds two licon}
    dc_mcon_one  mcon       {li1/met1 pad 0.65 wide holds two mcon}
    dc_poly_one  licon_poly {poly pad 0.73 wide holds two licon}
} {
    test template.double-cut/$case-fails "$what; one cut fails" -body [list \
        apply {{case} {
            set r [::rt::dcut $case]
            list [dict get $r rc] [dict get $r last] [dict get $r fails] \
                [llength [lsearch -all -glob [dict get $r lines] "DOUBLECUT * FAIL * 1/2"]]
        }} $case] -result [list 1 {DOUBLECUT FAIL 1} $kind 1]
}

foreach {case what} {
    dc_diff_nofit_one {li1 0.525 tall: two licon do not fit}
    dc_mcon_nofit_one {pad 0.645 wide: two mcon do not fit}
    dc_poly_nofit_one {poly pad 0.725 wide: two licon do not fit}
} {
    test template.double-cut/$case-passes "$what; one cut passes" -body [list \
        apply {{c} {::rt::summary [::rt::dcut $c]}} $case] -result {0 {DOUBLECUT PASS 0} {}}
}

test template.double-cut/missing-gds-errors {a missing GDS is an error} -body {
    set r [::rt::check double_cut.py [file join [::rt::cases] nosuch.gds] nosuch]
    list [dict get $r rc] [string match "ERROR *" [dict get $r last]]
} -result {2 1}

test template.double-cut/garbled-gds-errors {a garbled GDS is an error} -body {
    set d [::eflab::test::scratch dc_garbled_gds]
    ::eflab::test::writefile [file join $d base.gds] "not a gds file\n"
    set r [::rt::check double_cut.py [file join $d base.gds] base]
    list [dict get $r rc] [string match "ERROR *" [dict get $r last]]
} -result {2 1}

test template.double-cut/rules-without-licon2-errors {a rules file lacking a rule the check needs is an error} -body {
    set d [::eflab::test::scratch dc_rules]
    set lines {}
    foreach l [split [::eflab::test::readfile [file join [::rt::cases] rules.tsv]] \n] {
        if {![string match "licon.2\t*" $l]} { lappend lines $l }
    }
    ::eflab::test::writefile [file join $d rules.tsv] [join $lines \n]
    set r [::rt::check double_cut.py [file join [::rt::cases] base.gds] base [file join $d rules.tsv]]
    list [dict get $r rc] [dict get $r last]
} -result {2 {ERROR rules file has no rule licon.2 (needed by the double-cut check)}}

test template.double-cut/missing-rules-errors {a missing rules file is an error} -body {
    set r [::rt::check double_cut.py [file join [::rt::cases] base.gds] base /nonexistent/rules.tsv]
    list [dict get $r rc] [string match "ERROR cannot read rules file*" [dict get $r last]]
} -result {2 1}

# ================================================================== grader checks
proc ::rt::ctx {args} {
    set out [::eflab::test::scratch rules_ctx_[incr ::rt::nctx]]
    dict create out $out root $::rt::root {*}$args
}
proc ::rt::with_python {exe body} {
    set old $::env(PYTHON_EXE)
    if {$exe eq ""} { unset ::env(PYTHON_EXE) } else { set ::env(PYTHON_EXE) $exe }
    set rc [catch {uplevel 1 $body} r]
    set ::env(PYTHON_EXE) $old
    if {$rc} { error $r }
    return $r
}
# A stand-in for python that prints OUTPUT and exits with CODE.
proc ::rt::fake_python {output code} {
    set d [::eflab::test::scratch rules_fake_[incr ::rt::nfake]]
    set f [file join $d fake.sh]
    ::eflab::test::writefile $f "#!/bin/sh\ncat <<'EOF'\n$output\nEOF\nexit $code\n"
    file attributes $f -permissions 0755
    return $f
}

test template.rule-table/check-registered {relaxed_rules (10 points) and double_cuts (5) are registered} -body {
    set r {}
    foreach c $eflab::grade::checks {
        if {[lindex $c 0] in {relaxed_rules double_cuts}} { lappend r [lrange $c 0 1] }
    }
    set r
} -result {{relaxed_rules 10} {double_cuts 5}}

test template.rule-table/check-relaxed-passes {relaxed_rules passes the base case} -body {
    set d [::rt::cases]
    set r [eflab::check::relaxed_rules [::rt::ctx gds_array [file join $d base.gds] top_array base]]
    list [lindex $r 0] [regexp {^\d+ relaxed rules checked} [lindex $r 1]]
} -result {PASS 1}

test template.rule-table/check-relaxed-fails {relaxed_rules fails a case with one rule broken and names it} -body {
    set d [::rt::cases]
    set r [eflab::check::relaxed_rules [::rt::ctx gds_array [file join $d m1_e_m.gds] top_array m1_e_m]]
    list [lindex $r 0] [string match "1 of * relaxed rules fail *m1.4 (1, first at *" [lindex $r 1]]
} -result {FAIL 1}

test template.rule-table/check-relaxed-missing-gds-fails {relaxed_rules fails without the array GDS} -body {
    set r [eflab::check::relaxed_rules [::rt::ctx gds_array /nonexistent/a.gds top_array a]]
    lindex $r 0
} -result FAIL

test template.rule-table/check-relaxed-no-python-fails {relaxed_rules fails without PYTHON_EXE} -body {
    set d [::rt::cases]
    ::rt::with_python "" {
        eflab::check::relaxed_rules [::rt::ctx gds_array [file join $d base.gds] top_array base]
    }
} -result {FAIL {relaxed rules could not be checked: PYTHON_EXE is not set}}

test template.rule-table/check-relaxed-truncated-output-fails {relaxed_rules fails when the checker prints no final RELAXED line} -body {
    set d [::rt::cases]
    ::rt::with_python [::rt::fake_python "RULE li.1 PASS 0 -" 0] {
        lindex [eflab::check::relaxed_rules [::rt::ctx gds_array [file join $d base.gds] top_array base]] 0
    }
} -result FAIL

test template.rule-table/check-relaxed-status-disagrees-fails {relaxed_rules fails when the exit status contradicts the RELAXED line} -body {
    set d [::rt::cases]
    ::rt::with_python [::rt::fake_python "RULE li.1 PASS 0 -\nRELAXED PASS 0" 2] {
        lindex [eflab::check::relaxed_rules [::rt::ctx gds_array [file join $d base.gds] top_array base]] 0
    }
} -result FAIL

test template.double-cut/check-passes {double_cuts passes the base case} -body {
    set d [::rt::cases]
    eflab::check::double_cuts [::rt::ctx gds [file join $d base.gds] cell base]
} -result {PASS {6 contacted overlap(s), each with every cut that fits (up to two)}}

test template.double-cut/check-fails {double_cuts fails a single cut where two fit} -body {
    set d [::rt::cases]
    eflab::check::double_cuts [::rt::ctx gds [file join $d dc_diff_one.gds] cell dc_diff_one]
} -result {FAIL {1 overlap(s) with a single cut where two fit: licon_diff at (0.070,1.080;0.440,1.610) has 1 cut(s) where 2 fit}}

test template.double-cut/check-missing-gds-fails {double_cuts fails without the cell GDS} -body {
    lindex [eflab::check::double_cuts [::rt::ctx gds /nonexistent/c.gds cell c]] 0
} -result FAIL

test template.double-cut/check-truncated-output-fails {double_cuts fails when the checker prints no final DOUBLECUT line} -body {
    set d [::rt::cases]
    ::rt::with_python [::rt::fake_python "DOUBLECUT mcon PASS (0,0;1,1) 1/1" 0] {
        lindex [eflab::check::double_cuts [::rt::ctx gds [file join $d base.gds] cell base]] 0
    }
} -result FAIL

cleanupTests
