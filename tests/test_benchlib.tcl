source [file join [file dirname [file normalize [info script]]] lib.tcl]
# The bench library (bench/lib/: EFLAB specification §4.4; issue 7, items 6 and 2): its procs on
# small inputs written here or in tests/cases/benchlib/, a few tiny ngspice decks without models,
# and the rule that the benches share it while the independent re-simulation bench does not.
# Tests named sim.accuracy/... show the row of §4.4 (options and judge); the others bench.lib/...

set ::bl_root $::eflab::test::root
set ::bl_case [file join $::eflab::test::cases benchlib]
source [file join $::bl_root bench lib bench.tcl]
proc bcase {name} { ::eflab::test::readfile [file join $::bl_case $name] }

# ------------------------------------------------------------ numbers

test bench.lib/number-good {plain numbers as ngspice prints them} -body {
    lmap s {1 -2.5 +3e-17 .5 7. 1.2E+03} { ::eflab::bench::number $s x }
} -result {1.0 -2.5 3e-17 0.5 7.0 1200.0}
foreach {name s} {nan nan inf inf empty {} unit 1.2e-3V word failed two {1 2} hex 0x10 huge 1e400} {
    test bench.lib/number-refuses-$name "a value '$s' is refused, naming what it was for" -body {
        ::eflab::bench::number $s "q1_1 (line 7)"
    } -returnCodes error -match glob -result "non-*value '$s' for q1_1 (line 7)"
}
test bench.lib/maxof-minof-both-orders {the greatest and least of unequal values, in both orders, and not the first or last element} -body {
    list [::eflab::bench::maxof {1 5}] [::eflab::bench::maxof {5 1}] [::eflab::bench::minof {1 5}] [::eflab::bench::minof {5 1}] \
         [::eflab::bench::maxof {2 9 3}] [::eflab::bench::minof {2 -9 3}] [::eflab::bench::maxof {-1e-17 -3e-17}] [::eflab::bench::minof {-1e-17 -3e-17}]
} -result {5 5 1 1 9 -9 -1e-17 -3e-17}
test bench.lib/maxof-minof-empty-fails {the least or greatest of nothing is an error} -body {
    list [catch {::eflab::bench::maxof {}} a] $a [catch {::eflab::bench::minof {}} b] $b
} -result {1 {maxof: empty list} 1 {minof: empty list}}

# ------------------------------------------------------------ netlists

# Canonical order (::eflab::bench::canonical): the same elements in two orders give one text.
set ::canon_a ".subckt top a b\nXx1 a n1 cell\nC0 a b 1f\nXx0 n1 b cell\nC1 n1 0 2f\n+ \nR0 a n1 5\n.ends\n.subckt cell p q\nC9 p q 3f\nX0 p q 0 0 nfet\n.ends"
set ::canon_b ".subckt top a b\nC7 n1 0 2f\nR3 a n1 5\nXx0 n1 b cell\n* a comment\nC2 a b 1f\nXx1 a n1 cell\n.ends\n.subckt cell p q\nX0 p q 0 0 nfet\nC4 p q 3f\n.ends"
test bench.lib/canonical-order-free {two orders and namings of the same elements give the same text, instance names kept} -body {
    set a [::eflab::bench::canonical $::canon_a * {X}]
    set b [::eflab::bench::canonical $::canon_b * {X}]
    list [expr {$a eq $b}] [regexp -all -line {^Xx[01] } $a] [regexp -line {^C1 a b 1f$} $a] [regexp -line {^X0 p q 0 0 nfet$} $b]
} -result {1 2 1 1}
test bench.lib/canonical-renames-all "without KEEP every element of the named subcircuit is renamed in order; other subcircuits are left as they are" -body {
    set t [::eflab::bench::canonical $::canon_b {cell}]
    list [regexp -line {^C1 p q 3f$} $t] [regexp -line {^X2 p q 0 0 nfet$} $t] [regexp -line {^C7 n1 0 2f$} $t]
} -result {1 1 1}
test bench.lib/canonical-unclosed-fails {a subcircuit without .ends is an error naming it} -body {
    ::eflab::bench::canonical ".subckt top a\nC1 a 0 1f\n" *
} -returnCodes error -result {.subckt top is not closed}
test bench.lib/canonical-dot-line-fails {a dot line inside a subcircuit is an error} -body {
    ::eflab::bench::canonical ".subckt top a\n.include x\n.ends\n" *
} -returnCodes error -result {unexpected '.include x' inside .subckt top}
test bench.lib/canonical-no-subckt-fails {no subcircuit of the names given is an error} -body {
    ::eflab::bench::canonical $::canon_a {other}
} -returnCodes error -result {no .subckt other}
test bench.lib/canonical-block-sim-uses-it {block/sim.tcl puts the extracted netlist in canonical order, keeping instance names} -body {
    regexp {::eflab::bench::canonical \$out \* \{X\}} [::eflab::test::readfile [file join $::bl_root block sim.tcl]]
} -result 1

set ::bl_net "* x\n.subckt inv A Y VGND VPWR\n+ VNB VPB w=1\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.44\nX1 Y A VPWR VPB\n+ sky130_fd_pr__pfet_01v8 w=0.6 l=0.15\nR0 A A.t0 10\nC0 Y VGND 1f\n.ends\n"
test bench.lib/subckt-ports {ports in .subckt order, continuation lines joined, parameters left out; a required set in any order} -body {
    list [::eflab::bench::subckt_ports $::bl_net inv] [::eflab::bench::subckt_ports $::bl_net inv {VPB VNB VPWR VGND Y A}]
} -result {{A Y VGND VPWR VNB VPB} {A Y VGND VPWR VNB VPB}}
test bench.lib/subckt-ports-missing-fails {a netlist without the subcircuit, or a missing file, is an error naming it} -body {
    list [catch {::eflab::bench::subckt_ports $::bl_net nand} a] $a [catch {::eflab::bench::subckt_ports_file /nonexistent/x.spice inv} b] $b
} -result {1 {netlist has no .subckt nand} 1 {missing file /nonexistent/x.spice}}
test bench.lib/subckt-ports-wrong-set-fails {a port set that lacks a required port, or has one more, is an error} -body {
    list [catch {::eflab::bench::subckt_ports $::bl_net inv {A Y VGND VPWR VNB}} a] $a \
         [catch {::eflab::bench::subckt_ports $::bl_net inv {A Y VGND VPWR VNB VPB B}}]
} -result {1 {.subckt inv has ports {A Y VGND VPWR VNB VPB}, expected the set {A Y VGND VPWR VNB}} 1}
test bench.lib/inst {an instance line follows the port order; an unconnected port is an error} -body {
    list [::eflab::bench::inst x1 inv {A Y VGND VPWR} {VPWR vp Y y A a VGND 0}] \
         [catch {::eflab::bench::inst x1 inv {A Y VGND VPWR} {A a Y y VGND 0}} m] $m
} -result {{x1 a y 0 vp inv} 1 {instance x1 of inv: port VPWR not connected}}
test bench.lib/transistors-and-vectors {the transistors of a subcircuit and their BSIM4 vectors inside the kit's subcircuits} -body {
    set d [::eflab::bench::transistors $::bl_net inv]
    list $d [::eflab::bench::device_vector x1 [lindex $d 0] id] [::eflab::bench::device_vector x1 [lindex $d 1] ibd]
} -result {{{X0 sky130_fd_pr__nfet_01v8_lvt} {X1 sky130_fd_pr__pfet_01v8}} {@m.x1.x0.msky130_fd_pr__nfet_01v8_lvt[id]} {@m.x1.x1.msky130_fd_pr__pfet_01v8[ibd]}}
test bench.lib/transistors-garbled-fails {no such subcircuit, or one not closed, is an error} -body {
    list [catch {::eflab::bench::transistors $::bl_net nor} a] $a [catch {::eflab::bench::transistors [string map {.ends {}} $::bl_net] inv} b] $b
} -result {1 {netlist has no .subckt nor} 1 {netlist: .subckt inv is not closed}}
test bench.lib/header {a deck's first lines: title, comments, model section, temperature, options, more options, netlists} -body {
    ::eflab::bench::header [dict create title T comments {c1} lib L model ss temp -40 options O more {{noinit noacct} {}} include {N}]
} -result {{* T} {* c1} {.lib L ss} {.temp -40} {.options O} {.options noinit noacct} {.include N}}
test bench.lib/header-missing-key-fails {a header without its options is an error} -body {
    ::eflab::bench::header [dict create title T lib L model ss temp -40]
} -returnCodes error -result {deck header: no options}
test bench.lib/supply-sources {a cell copy's supply: VPWR and VPB at VDD, VGND and VNB through a 0 V source (the ground side)} -body {
    ::eflab::bench::supply_sources 3 0.2
} -result {{{vdd3 vp3 0 0.2} {vss3 vg3 0 0}} {VPWR vp3 VPB vp3 VGND vg3 VNB vg3}}

# ------------------------------------------------------------ the parser

# Outputs written by hand in the form ngspice 45 prints (tests/cases/benchlib/); the markers are
# the library's.
test bench.lib/parse-good {values between the markers, a measure's tail, the initial-solution table and benign lines before} -body {
    ::eflab::bench::parse [bcase good.out] {d1_1 q1_1 te1_1}
} -result {d1_1 3.675271e-5 q1_1 -2.99075e-16 te1_1 0.00228}
foreach {file opts want} {
    garbled-value.out {}                    {non-numeric value '3.6x' for d1_1 (ngspice output line 12)}
    unparsed.out      {}                    {unparsed ngspice output line 14: te1_1 = 2.28e-03 volts}
    noend.out         {}                    {ngspice output has no end marker (run cut short?)}
    nobegin.out       {}                    {ngspice output line 11: a value before the begin marker: d1_1                =  3.675271e-05 targ=  4.825271e-05 trig=  1.150000e-05}
    empty.out         {}                    {ngspice output has no begin marker (deck not run?)}
    twice.out         {}                    {ngspice output line 13: d1_1 printed twice}
    after-end.out     {}                    {ngspice output line 16 after the end marker: Error: no such vector q}
    failed.out        {}                    {ngspice reported a fault at line 13: Error: measure  q1_1  integ(TRIG) : out of interval}
    toosmall.out      {}                    {ngspice reported a fault at line 6: doAnalyses: TRAN:  Timestep too small; time = 8.25597e-05, timestep = 4.65e-15: trouble with node "vdutg#branch"}
    nan.out           {}                    {ngspice reported a fault at line 12: d1_1 = nan}
    stepfail.out      {}                    {ngspice reported a fault at line 4: Warning: Dynamic gmin stepping failed (no later method completed)}
    tranop.out        {}                    {ngspice reported a fault at line 10: Note: Transient op started}
    tranop-unfinished.out {-tranop accept}  {ngspice reported a fault at line 9: Warning: source stepping failed (no later method completed)}
} {
    test bench.lib/parse-refuses-[file rootname $file] "a garbled or faulty output ($file) is refused, naming the line" -body {
        ::eflab::bench::parse [bcase $file] {d1_1} {*}$opts
    } -returnCodes error -result $want
}
test bench.lib/parse-missing-expected-fails {a value the deck prints and the output lacks is an error} -body {
    ::eflab::bench::parse [bcase good.out] {d1_1 d2_1}
} -returnCodes error -result {ngspice printed no value for d2_1}
test bench.lib/parse-stepping-recovered {a failed op-point method followed by one that completed is accepted} -body {
    dict get [::eflab::bench::parse [bcase stepfail-recovered.out] {d1_1}] d1_1
} -result 3.675271e-5
test bench.lib/parse-tranop-accepted-on-request {the transient-op fall-back counts as a completed method only with -tranop accept} -body {
    list [dict get [::eflab::bench::parse [bcase tranop.out] {d1_1} -tranop accept] d1_1] [catch {::eflab::bench::parse [bcase tranop.out] {d1_1}}]
} -result {3.675271e-5 1}
test bench.lib/parse-failed-measure-marked {with -failed mark a failed measure is the word failed, and getv refuses it; by default it is a fault} -body {
    set r [::eflab::bench::parse [bcase failed.out] {d1_1 q1_1} -failed mark]
    list [dict get $r q1_1] [dict get $r te1_1] [catch {::eflab::bench::getv $r q1_1} m] $m [catch {::eflab::bench::getv $r nosuch} m2] $m2
} -result {failed 0.00228 1 {measure q1_1 failed} 1 {no ngspice value nosuch}}
test bench.lib/parse-no-such-variable-without-failure-fails {"no such variable" for a measure that did not fail is a fault} -body {
    ::eflab::bench::parse [bcase novariable.out] {d1_1} -failed mark
} -returnCodes error -result {ngspice output line 14: Error: &d1_1: no such variable. (measure d1_1 did not fail)}
test bench.lib/parse-bad-option-fails {an unknown parser option is an error} -body {
    ::eflab::bench::parse [bcase good.out] {} -failed maybe
} -returnCodes error -result {parse: -failed must be error or mark}
test bench.lib/parse-block-sim-log {the block simulation's output (markers around tran and wrdata) parses with nothing expected; a failed run does not} -body {
    list [::eflab::bench::parse [bcase block-sim.out] {}] [catch {::eflab::bench::parse [bcase block-sim-toosmall.out] {}} m] $m
} -result {{} 1 {ngspice reported a fault at line 9: doAnalyses: TRAN:  Timestep too small; time = 0.122827, timestep = 3.23394e-15: trouble with node "vgnd#branch"}}

# ------------------------------------------------------------ the job runner (tiny decks, no models)

proc tinydeck {body} { return "* tiny\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\necho eflab-meas-begin\n$body\necho eflab-meas-end\n.endc\n.end\n" }
test bench.lib/run-decks {two decks run and parse; each result carries its run time} -body {
    set d [::eflab::test::scratch bench.lib/run]
    set r [::eflab::bench::run_decks [list [dict create name t/a dir $d deck [tinydeck "op\nlet vb = v(b)\nprint vb"] expect {vb}] \
        [dict create name t/b dir $d deck [tinydeck "op\nlet x = i(v1)\nprint x"] expect {x}]]]
    list [lsort [dict keys $r]] [format %.4g [dict get $r t/a vb]] [format %.4g [dict get $r t/b x]] [dict exists $r t/a _seconds] \
        [file exists [file join $d a.sp]] [file exists [file join $d a.log]] [::eflab::test::readfile [file join $d .spiceinit]]
} -result [list {t/a t/b} 0.75 -0.00025 1 1 1 "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"]
test bench.lib/run-decks-fault-names-every-job {a deck with a fault and one that prints an unexpected name fail, each named, after both ended} -body {
    set d [::eflab::test::scratch bench.lib/runbad]
    catch {::eflab::bench::run_decks [list [dict create name bad1 dir $d deck [tinydeck "op\nlet vn = v(nosuch)\nprint vn"] expect {vn}] \
        [dict create name bad2 dir $d deck [tinydeck "op\nlet vb = v(b)\nprint vb"] expect {vc}]]} m
    list [regexp {bad1: ngspice reported a fault at line \d+: .*nosuch.* \(see .*bad1.log\)} $m] [regexp {bad2: ngspice printed no value for vc \(see .*bad2.log\)} $m]
} -result {1 1}
test bench.lib/run-without-ngspice-fails {without ngspice on PATH the runner fails clearly} -body {
    set d [::eflab::test::scratch bench.lib/nong]
    ::eflab::test::with_env PATH $d {
        set rc [catch {::eflab::bench::run_decks [list [dict create name x dir $d deck [tinydeck op] expect {}]]} m]
    }
    list $rc $m
} -result {1 {tool ngspice not found on PATH}}
test bench.lib/max-jobs {the job limit is lowered, never raised, and must be a count} -body {
    set old $::eflab::bench::max_jobs
    set r [list [::eflab::bench::set_max_jobs 99] [::eflab::bench::set_max_jobs 1] [::eflab::bench::set_max_jobs 2] [catch {::eflab::bench::set_max_jobs 0}] [catch {::eflab::bench::set_max_jobs x}]]
    set ::eflab::bench::max_jobs $old
    list [expr {[lindex $r 0] == $old && $old <= 3}] [lrange $r 1 end]
} -result {1 {1 1 1 1}}

# ------------------------------------------------------------ simulator options (§4.4)

test sim.accuracy/options-every-corner {options for every corner of the specification, both analyses, both precisions; gmin at most 4.4.max_gmin_s and gmin x the largest supply at most the analysis's abstol; the DC abstol at most the transient's} -body {
    set r {}
    set vmax [tcl::mathfunc::max {*}[::eflab::test::spec 4.1.supplies_v]]
    foreach c [dict keys [::eflab::test::spec 4.2.corners]] {
        foreach an {dc tran} {
            foreach p {standard fine} {
                set v [::eflab::simopts::values $c $an $p]
                lappend r [expr {[dict get $v gmin] <= [::eflab::test::spec 4.4.max_gmin_s] && [dict get $v gmin] * $vmax <= [dict get $v abstol]}]
            }
        }
        lappend r [expr {[::eflab::simopts::abstol $c dc] <= [::eflab::simopts::abstol $c tran]}]
    }
    list [lsort [::eflab::simopts::corners]] [lsort -unique $r] [llength $r]
} -result {{fast slow typical} 1 15}
test sim.accuracy/options-strings {option strings and control lines of the slow corner} -body {
    list [::eflab::simopts::options slow dc] [::eflab::simopts::options slow tran] [::eflab::simopts::options slow tran fine] \
         [::eflab::simopts::option_line slow dc] [::eflab::simopts::abstol slow dc] [::eflab::simopts::gmin slow tran]
} -result {{gmin=1e-24 abstol=1e-23 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear} {gmin=1e-18 abstol=1e-18 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear} {gmin=1e-18 abstol=1e-18 chgtol=1e-20 reltol=1e-5 vntol=1e-7 method=gear} {option gmin=1e-24 abstol=1e-23} 1e-23 1e-18}
test sim.accuracy/options-unknown-fails {an unknown corner, analysis or precision is an error, not a default} -body {
    list [catch {::eflab::simopts::options nokit dc} m1] $m1 [catch {::eflab::simopts::abstol slow ac} m2] $m2 [catch {::eflab::simopts::options slow dc coarse} m3] $m3
} -result {1 {simulator options: no corner 'nokit' (known: typical, slow, fast)} 1 {simulator options: no analysis 'ac' (known: dc, tran)} 1 {simulator options: no precision 'coarse' (known: standard, fine)}}
test sim.accuracy/corner-of {the specification's corner of a model and temperature; a pair it does not name is an error} -body {
    list [::eflab::simopts::corner_of tt 25] [::eflab::simopts::corner_of ss -40] [::eflab::simopts::corner_of ff 125] [catch {::eflab::simopts::corner_of ss 25} m] $m
} -result {typical slow fast 1 {simulator options: model ss at 25 C is no corner of the specification (4.2.corners)}}
test sim.accuracy/tightened {the tightened set divides gmin, abstol, chgtol and vntol by the factor (reltol too when asked); a factor not above 1 or a missing option is an error} -body {
    set v [::eflab::simopts::values slow tran fine]
    list [::eflab::simopts::tightened $v [::eflab::test::spec 4.4.tightening_factor]] \
         [dict get [::eflab::simopts::tightened $v 10 {reltol}] reltol] \
         [catch {::eflab::simopts::tightened $v 1}] [catch {::eflab::simopts::tightened {gmin 1} 10}]
} -result {{gmin 1e-19 abstol 1e-19 chgtol 1e-21 reltol 1e-5 vntol 1e-08 method gear} 1e-06 1 1}
test sim.accuracy/format-values-garbled-fails {an option set with a missing or unknown option is refused} -body {
    list [catch {::eflab::simopts::format_values {gmin 1 abstol 1}}] [catch {::eflab::simopts::format_values [dict set v [::eflab::simopts::values slow dc] rshunt 1e17]}]
} -result {1 1}

# The judge of the accuracy tests: 1 % of the figure itself; near zero (|figure| at most 1 % of
# the table's largest |entry|) 1 % of that entry; just past and just inside each side.
foreach {name base tight tmax want ref} {
    up-inside 100 100.99 {} 1 self    up-past 100 101.01 {} 0 self
    down-inside 100 99.01 {} 1 self   down-past 100 98.99 {} 0 self
    neg-inside -0.002 -0.00201998 {} 1 self   neg-past -0.002 -0.00202002 {} 0 self
    table-up-inside 0.0005 0.00149 0.1 1 table   table-up-past 0.0005 0.00151 0.1 0 table
    table-down-inside 0.0005 -0.00049 0.1 1 table  table-down-past 0.0005 -0.00051 0.1 0 table
    not-near-zero 0.0011 0.00112 0.1 0 self   near-zero-edge 0.001 0.00102 0.1 1 table
    zero-stays 0 0 {} 1 self   zero-moves 0 1e-30 {} 0 self
} {
    test sim.accuracy/judge-$name "accuracy judge: $base -> $tight, table maximum '$tmax': [expr {$want ? "within" : "past"}] 1 %, against $ref" -body {
        lassign [::eflab::simopts::judge $base $tight [::eflab::test::spec 4.4.max_change_fraction] $tmax] ok ch r
        list $ok $r
    } -result [list $want $ref]
}
test sim.accuracy/judge-garbled-fails {a figure that is not a number cannot be judged} -body {
    list [catch {::eflab::simopts::judge failed 1 0.01}] [catch {::eflab::simopts::judge 1 1 0.01 x}]
} -result {1 1}

# The resolution check of §4.4 (every current a figure rests on at least 100 x abstol, and gmin x
# VDD at most 1/100 of it).
test sim.accuracy/resolution-abstol-limit {a current just below 100 x abstol fails, naming the figure and the current; just above passes; for each analysis} -body {
    set ab [dict create dc 1e-23 tran 1e-19]; set gm [dict create dc 1e-24 tran 1e-20]
    set f [::eflab::test::spec 4.4.abstol_below_current]
    set r {}
    foreach an {dc tran} {
        set lim [expr {$f * [dict get $ab $an]}]
        lappend r [llength [::eflab::simopts::resolution_faults W [list [list leak_in1_w "supply current" [expr {$lim * 1.01}] $an]] $ab $gm 0.2 $f]]
        lappend r [::eflab::simopts::resolution_faults W [list [list leak_in1_w "supply current" [expr {$lim * 0.99}] $an]] $ab $gm 0.2 $f]
    }
    set r
} -result {0 {{W: leak_in1_w rests on supply current = 9.9e-22 A, below 100 x abstol (1e-23 A, dc) (EFLAB specification §4.4)}} 0 {{W: leak_in1_w rests on supply current = 9.9e-18 A, below 100 x abstol (1e-19 A, tran) (EFLAB specification §4.4)}}}
test sim.accuracy/resolution-sign-free {a current is judged by its size, whichever way it flows} -body {
    set ab [dict create dc 1e-23]; set gm [dict create dc 1e-24]
    list [llength [::eflab::simopts::resolution_faults W {{f n -1.01e-21 dc}} $ab $gm 0.2 100]] [llength [::eflab::simopts::resolution_faults W {{f n -0.99e-21 dc}} $ab $gm 0.2 100]]
} -result {0 1}
test sim.accuracy/resolution-gmin-limit {gmin x VDD just above 1/100 of a current fails, just below passes} -body {
    set ab [dict create dc 1e-23]; set gm [dict create dc 1e-20]
    list [llength [::eflab::simopts::resolution_faults W {{e "DC current" 5.01e-19 dc}} $ab $gm 0.5 100]] \
         [::eflab::simopts::resolution_faults W {{e "DC current" 4.99e-19 dc}} $ab $gm 0.5 100]
} -result {0 {{W: e rests on DC current = 4.99e-19 A, less than 100 x gmin x VDD (1e-20 S x 0.5 V, dc) (EFLAB specification §4.4)}}}
test sim.accuracy/resolution-cannot-judge-fails {a current that is not a number, or from an analysis without options, is a fault} -body {
    set ab [dict create dc 1e-23]; set gm [dict create dc 1e-24]
    list [::eflab::simopts::resolution_faults W {{f n failed dc}} $ab $gm 0.2 100] [::eflab::simopts::resolution_faults W {{f n 1e-12 ac}} $ab $gm 0.2 100]
} -result {{{W: f rests on n, which is not a number ('failed')}} {{W: f rests on n from analysis 'ac', which has no abstol or gmin}}}
test sim.accuracy/resolution-check-raises {check raises on a fault with the option sets of a corner, and passes a resolved current} -body {
    set o [dict create dc [::eflab::simopts::values slow dc] tran [::eflab::simopts::values slow tran]]
    list [catch {::eflab::simopts::check X {{leakage n 0.99e-16 tran}} $o 0.2} m] $m [::eflab::simopts::check X {{leakage n 1.01e-16 tran}} $o 0.2]
} -result {1 {simulator resolution: X: leakage rests on n = 9.9e-17 A, below 100 x abstol (1e-18 A, tran) (EFLAB specification §4.4)} {}}

# ------------------------------------------------------------ one place; the re-simulation apart

# The benches that share the library, each sourcing it, and no copy of what it holds.
set ::bl_users {bench/char/charlib.tcl bench/func/funclib.tcl bench/coc/coclib.tcl compare/lib.tcl block/sim.tcl block/figures.tcl}
test bench.lib/benches-source-it {the characteriser, the function bench, the CoC bench, the kit comparison and the block simulation source bench/lib/bench.tcl} -body {
    lmap f $::bl_users { regexp {\mlib bench\.tcl\]} [::eflab::test::readfile [file join $::bl_root $f]] }
} -result {1 1 1 1 1 1}
test bench.lib/one-place {no bench defines its own number reader, limits, benign-line filter, fault words, parser or ngspice process handling (a bench's proc of such a name only hands on to the library), and no bench but the library sets gmin and abstol (the CoC bench's device options excepted: they are its own single-device settings, checked by its own abstol test)} -body {
    set files {}
    foreach dir {bench/char bench/func bench/coc compare block} {
        lappend files {*}[glob -directory [file join $::bl_root $dir] *.tcl]
    }
    set bad {}
    foreach f $files {
        set t [::eflab::test::readfile $f]
        foreach {m name body} [regexp -all -inline {proc (\S*::(?:is_number|number|maxof|minof|benign|benign_line|fault_line|parse|run_jobs|start_job|read_job|timeout_job|tightened|header|deck_header|subckt_ports)) \{[^\}]*\} \{(.*?)\n\}} $t] {
            # other readers: the Liberty reader (libread) and the CoC ring bench's reader of its
            # multi-variant output (ring::parse, on the library's benign lines and fault words)
            if {$name in {::eflab::libread::parse ::ring::parse}} continue
            if {![regexp {::eflab::bench::|::eflab::simopts::|::coc::benign_line} $body]} { lappend bad "[file tail $f]: $name does not hand on to the library" }
        }
        foreach re {{open \|\[list ngspice} {exec [^\n]*ngspice -b} {gmin=1e-\d+ abstol=}} {
            if {[regexp $re $t m] && !($re eq {gmin=1e-\d+ abstol=} && [string match */bench/coc/* $f])} { lappend bad "[file tail $f]: $m" }
        }
    }
    set bad
} -result {}
test bench.lib/resim-apart {the independent re-simulation bench (bench/resim/resim.py) names none of the library's files or procs} -body {
    set t [::eflab::test::readfile [file join $::bl_root bench resim resim.py]]
    list [regexp -nocase {bench/lib|bench\.tcl|simopts|eflab::bench|numbers\.tcl|ngspice\.tcl|jobs\.tcl|netlist\.tcl} $t] \
         [llength [glob -nocomplain -directory [file join $::bl_root bench resim] *]]
} -result {0 1}

cleanupTests
