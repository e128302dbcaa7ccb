source [file join [file dirname [file normalize [info script]]] lib.tcl]
# Tests of the grader's core sign-off checks (drc_magic, drc_klayout, lvs, dc_physical, template,
# lef, xor; EFLAB specification §8.1-8.3, §8.5 LEF part, §8.6, §10): the reference cells pass, and
# each gate fails when its input is removed, garbled or just past its limit.  Magic runs use the
# grader as a student would (grader/grade.tcl); the report readers and checks that need no Magic
# are also called directly in this tclsh.  Test inputs: tests/cases/grader/ (written by hand or,
# for netgen reports, saved from netgen runs on this project's cells) and tests/faults/*.patch
# (applied to copies).  Needs PDK_ROOT and PYTHON_EXE.

namespace eval ::core {
    variable root $::eflab::test::root
    variable faults [file join $::eflab::test::root tests faults]
    variable cases [file join $::eflab::test::root tests cases grader]
    variable refout ""
    variable core_checks {drc_magic drc_klayout lvs template lef xor}
}

proc ::core::need {v} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { error "environment variable $v is not set" }
    return $::env($v)
}

# Run the Magic grader on MAG into OUT with extra environment settings K=V; returns a dict with
# rc, text, score and checks (name -> {status detail}).
proc ::core::grade {mag out args} {
    variable root
    set rcfile [file join [need PDK_ROOT] sky130A libs.tech magic sky130A.magicrc]
    set magic [lindex [auto_execok magic] 0]
    if {$magic eq ""} { error "magic is not on PATH" }
    set e [list env -u EFLAB_LAB -u EFLAB_REFERENCE -u EFLAB_LEF -u EFLAB_CHECKS -u EFLAB_RESULTS \
        EFLAB_MAG=$mag EFLAB_OUT=$out {*}$args]
    lassign [::eflab::test::run {*}$e $magic -dnull -noconsole -rcfile $rcfile \
        [file join $root grader grade.tcl] < /dev/null] rc text
    parse $rc $text
}
proc ::core::parse {rc text} {
    set checks [dict create]
    foreach line [split $text \n] {
        if {[regexp {^CHECK (\S+) (PASS|FAIL) \d+/\d+ ?(.*)$} $line -> n st d]} { dict set checks $n [list $st $d] }
    }
    set score ""
    regexp -line {^SCORE (\d+/\d+)$} $text -> score
    dict create rc $rc text $text score $score checks $checks
}
# "name=STATUS" for the named checks of a grade result, for compact -result comparisons.
proc ::core::st {r args} {
    set out {}
    foreach n $args {
        if {[dict exists $r checks $n]} { lappend out $n=[lindex [dict get $r checks $n] 0] } else { lappend out $n=missing }
    }
    return $out
}
proc ::core::detail {r n} {
    if {![dict exists $r checks $n]} { return "" }
    lindex [dict get $r checks $n] 1
}

# Load the grader's procs into this tclsh (the checks that need no Magic run here).
proc ::core::load_grader {} {
    variable root
    if {[namespace exists ::eflab::lef]} return
    foreach f {template/template.tcl grader/lib.tcl grader/views.tcl template/cells.tcl
               grader/checks/drc.tcl grader/checks/lvs.tcl grader/checks/lef.tcl
               grader/checks/template.tcl grader/checks/xor.tcl} {
        uplevel #0 [list source [file join $root $f]]
    }
}

# The reference inv graded once (core checks, reference mode); returns its result dict and
# leaves its run folder in ::core::refout.
proc ::core::reference {} {
    variable refout; variable root; variable core_checks
    variable refres
    if {[info exists refres]} { return $refres }
    set d [::eflab::test::scratch grader-core/reference]
    set refout [file join $d out]
    set refres [grade [file join $root labs inv eflab__inv_1.mag] $refout EFLAB_REFERENCE=1 \
        EFLAB_LAB=[file join $root labs inv] EFLAB_CHECKS=[join $core_checks ,]]
    return $refres
}
# The context dict of the reference run, as grader/views.tcl returns it.
proc ::core::refctx {} {
    variable refout; variable root
    reference
    set c eflab__inv_1
    dict create cell $c mag [file join $root labs inv $c.mag] out $refout src [file join $refout src] \
        gds [file join $refout $c.gds] lef [file join $refout $c.lef] spice_lvs [file join $refout lvs.spice] \
        gds_taptest [file join $refout ${c}_taptest.gds] top_taptest ${c}_taptest \
        gds_array [file join $refout ${c}_array.gds] top_array ${c}_array \
        lab [file join $root labs inv] reference 1 root $root kind logic
}
# A copy of FILE patched by tests/faults/PATCH in a scratch folder named NAME.
proc ::core::patched {name file patch} {
    variable faults; variable root
    set d [::eflab::test::scratch $name]
    list $d [::eflab::test::patched_copy [file join $root $file] [file join $faults $patch] $d]
}
# Grade a patched copy of the inv .mag with the given checks.
proc ::core::grade_mag_patch {name patch checks args} {
    lassign [patched $name labs/inv/eflab__inv_1.mag $patch] d mag
    grade $mag [file join $d out] EFLAB_CHECKS=$checks {*}$args
}
# Run a check proc of the grader in this tclsh with env settings (K V ...) in force.
proc ::core::call {proc ctx args} {
    load_grader
    set saved {}
    foreach {k v} $args {
        lappend saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : {0 {}}}]
        if {$v eq "-unset"} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    set r [eflab::grade::call_check $proc $ctx]
    foreach {k s} $saved { if {[lindex $s 0]} { set ::env($k) [lindex $s 1] } else { unset -nocomplain ::env($k) } }
    return $r
}

# ---------------------------------------------------------------------------------------------
# Reference cells pass

test grader-core/inv-reference-core-checks-pass {the inv reference passes drc_magic, drc_klayout, lvs, template, lef (committed LEF compared) and xor} -body {
    set r [::core::reference]
    list [dict get $r rc] [::core::st $r {*}$::core::core_checks] [string match "*committed eflab__inv_1.lef equal*" [::core::detail $r lef]]
} -result {0 {drc_magic=PASS drc_klayout=PASS lvs=PASS template=PASS lef=PASS xor=PASS} 1}

foreach c {tap fill} {
    test cell.eflab__${c}_1/grader-passes-every-check "eflab__${c}_1 graded with every registered check (reference mode) passes each, dc_physical among them" -body {
        set d [::eflab::test::scratch grader-core/$c]
        set r [::core::grade [file join $::core::root cells eflab__${c}_1.mag] [file join $d out] EFLAB_REFERENCE=1]
        set fails {}
        dict for {n sd} [dict get $r checks] { if {[lindex $sd 0] ne "PASS"} { lappend fails "$n: [lindex $sd 1]" } }
        list [dict get $r rc] [expr {[dict size [dict get $r checks]] >= 8}] $fails \
            [::core::st $r drc_magic drc_klayout lvs dc_physical template lef xor]
    } -result {0 1 {} {drc_magic=PASS drc_klayout=PASS lvs=PASS dc_physical=PASS template=PASS lef=PASS xor=PASS}}
}

# ---------------------------------------------------------------------------------------------
# Views and kinds

test grader-core/missing-mag-fails-views {a .mag that does not exist: views FAIL and a non-zero exit} -body {
    set d [::eflab::test::scratch grader-core/missing-mag]
    set r [::core::grade [file join $d nowhere eflab__inv_1.mag] [file join $d out] EFLAB_CHECKS=lvs]
    list [expr {[dict get $r rc] != 0}] [::core::st $r views lvs] [dict get $r score]
} -result {1 {views=FAIL lvs=missing} 0/1}

test grader-core/dc-physical-not-for-logic-cells {dc_physical asked for by name on the inv (kind logic) is reported as not applicable, a FAIL} -body {
    set d [::eflab::test::scratch grader-core/dc-logic]
    set r [::core::grade [file join $::core::root labs inv eflab__inv_1.mag] [file join $d out] EFLAB_CHECKS=dc_physical]
    list [dict get $r rc] [::core::st $r dc_physical] [string match "*does not apply to a cell of kind logic*" [::core::detail $r dc_physical]]
} -result {1 dc_physical=FAIL 1}

test grader-core/kind-filter-under-all {under EFLAB_CHECKS=all a check registered for other kinds is neither run nor counted} -body {
    set d [::eflab::test::scratch grader-core/kind-filter]
    set script [file join $d run.tcl]
    ::eflab::test::writefile $script [string map [list @ROOT@ $::core::root] {
        source [file join {@ROOT@} grader lib.tcl]
        proc t_all {ctx} { list PASS all }
        proc t_tap {ctx} { list FAIL "must not run" }
        eflab::grade::register t_all 1 t_all
        eflab::grade::register t_tap 1 t_tap {tap}
        exit [eflab::grade::run_checks [dict create cell eflab__inv_1 kind logic]]
    }]
    lassign [::eflab::test::run env EFLAB_CHECKS=all [info nameofexecutable] $script] rc text
    list $rc [regexp -all -line {^CHECK} $text] [string match "*t_tap*" $text] [regexp -line {^SCORE 1/1$} $text]
} -result {0 1 0 1}

# ---------------------------------------------------------------------------------------------
# drc_magic

test grader-core/drc-magic-outside-magic-fails {drc_magic called where Magic's drc command is missing (tclsh) FAILs} -body {
    lindex [::core::call eflab::drc::check_magic [::core::refctx]] 0
} -result FAIL

test grader-core/drc-magic-missing-arrangement-fails {drc_magic in Magic with the tap|cell|tap arrangement removed from the run folder FAILs, it does not pass on the array alone} -body {
    set ctx [::core::refctx]
    set d [::eflab::test::scratch grader-core/drc-magic-missing]
    file copy [dict get $ctx out] [file join $d out]
    file delete [file join $d out src eflab__inv_1_taptest.mag]
    set script [file join $d run.tcl]
    ::eflab::test::writefile $script [string map [list @ROOT@ $::core::root @OUT@ [file join $d out]] {
        foreach f {template/template.tcl grader/lib.tcl grader/views.tcl template/cells.tcl grader/checks/drc.tcl} {
            source [file join {@ROOT@} $f]
        }
        set ctx [dict create cell eflab__inv_1 out {@OUT@} src [file join {@OUT@} src] \
            top_taptest eflab__inv_1_taptest top_array eflab__inv_1_array]
        puts "RESULT [eflab::grade::call_check eflab::drc::check_magic $ctx]"
        exit 0
    }]
    lassign [::eflab::test::run magic -dnull -noconsole -rcfile [file join [::core::need PDK_ROOT] sky130A libs.tech magic sky130A.magicrc] $script < /dev/null] rc text
    regexp -line {^RESULT (.*)$} $text -> res
    list [lindex $res 0] [string match "*missing arrangement*taptest.mag*" [lindex $res 1]]
} -result {FAIL 1}

test grader-core/drc-why-summary {the drc listall why summary counts tiles per message and rejects an odd-length list} -body {
    ::core::load_grader
    list [eflab::drc::summarise_why {}] \
         [lrange [eflab::drc::summarise_why {{rule a} {{0 0 1 1} {2 2 3 3}} {rule b} {{5 5 6 6}}}] 0 1] \
         [catch {eflab::drc::summarise_why {{rule a}}}]
} -result {{0 0 {}} {3 2} 1}

# ---------------------------------------------------------------------------------------------
# drc_klayout: the report reader and the judgement over two arrangements

proc ::core::rep {name} { eflab::klrdb::read [file join $::core::cases lyrdb $name] }
proc ::core::kjudge {t a} {
    ::core::load_grader
    eflab::drc::judge_klayout [list [list taptest eflab__inv_1_taptest [::core::rep $t]] [list array eflab__inv_1_array [::core::rep $a]]]
}

test grader-core/klayout-clean-reports-pass {two clean reports (every category listed, no item) pass} -body {
    ::core::kjudge clean_taptest.lyrdb clean_array.lyrdb
} -result {PASS {taptest: 0 items in 5 categories; array: 0 items in 5 categories}}

test grader-core/klayout-one-category-taptest-fails {one li.3 item in the taptest report, the array clean: FAIL naming it} -body {
    ::core::kjudge li3_taptest.lyrdb clean_array.lyrdb
} -result {FAIL {taptest: 1 item(s) in 1 of 5 categories (li.3 1); array: 0 items in 5 categories}}

test grader-core/klayout-one-category-array-fails {the other order: taptest clean, one m1.2 item of multiplicity 3 in the array: FAIL, counted 3} -body {
    ::core::kjudge clean_taptest.lyrdb m1_array.lyrdb
} -result {FAIL {taptest: 0 items in 5 categories; array: 3 item(s) in 1 of 5 categories (m1.2 3)}}

test grader-core/klayout-item-without-multiplicity-counts-one {two li.3 items, one without a multiplicity element, count 2} -body {
    ::core::load_grader
    dict get [::core::rep li3_array.lyrdb] counts li.3
} -result 2

test grader-core/klayout-report-missing-fails {a report that was not written is an error, not a clean result} -body {
    ::core::load_grader
    list [catch {::core::rep no_such_report.lyrdb} e] [string match "*was not written*" $e]
} -result {1 1}

test grader-core/klayout-report-truncated-fails {a report cut inside an element (tests/cases) is an error} -body {
    ::core::load_grader
    list [catch {::core::rep truncated_taptest.lyrdb} e] [string match "*not complete XML*" $e]
} -result {1 1}

test grader-core/klayout-report-cut-at-element-end-fails {a report cut just after a complete element (no closing root) is an error} -body {
    ::core::load_grader
    set s [::eflab::test::readfile [file join $::core::cases lyrdb clean_taptest.lyrdb]]
    set f [file join [::eflab::test::scratch grader-core/klayout-cut] cut.lyrdb]
    ::eflab::test::writefile $f [string range $s 0 [expr {[string last </categories> $s] + 12}]]
    list [catch {eflab::klrdb::read $f} e] [string match "*file ends inside <report-database>*" $e]
} -result {1 1}

test grader-core/klayout-report-without-categories-fails {a report listing no category (the deck ran no rule) is an error} -body {
    ::core::load_grader
    list [catch {::core::rep norules_taptest.lyrdb} e] [string match "*lists no categories*" $e]
} -result {1 1}

test grader-core/klayout-report-undeclared-category-fails {an item of a category the report does not declare is an error} -body {
    ::core::load_grader
    list [catch {::core::rep undeclared_taptest.lyrdb} e] [string match "*undeclared category*" $e]
} -result {1 1}

test grader-core/klayout-report-without-feol-fails {a report without the FEOL categories (deck run without feol=1) FAILs} -body {
    lindex [::core::kjudge beolonly_taptest.lyrdb clean_array.lyrdb] 0
} -result FAIL

test grader-core/klayout-report-of-wrong-top-fails {a report for another top cell (the array's given as the taptest's) FAILs} -body {
    lindex [::core::kjudge clean_array.lyrdb clean_array.lyrdb] 0
} -result FAIL

test grader-core/klayout-deck-missing-nokit-fails {with the made-up kit name nokit the deck is missing: drc_klayout FAILs} -body {
    ::core::load_grader
    set k $eflab::grade::kit
    set eflab::grade::kit nokit
    set r [::core::call eflab::drc::check_klayout [::core::refctx]]
    set eflab::grade::kit $k
    list [lindex $r 0] [string match "*missing KLayout deck*nokit*" [lindex $r 1]]
} -result {FAIL 1}

test grader-core/klayout-pdk-root-unset-fails {PDK_ROOT unset: drc_klayout FAILs naming it} -body {
    set r [::core::call eflab::drc::check_klayout [::core::refctx] PDK_ROOT -unset]
    list [lindex $r 0] [string match "*PDK_ROOT is not set*" [lindex $r 1]]
} -result {FAIL 1}

# ---------------------------------------------------------------------------------------------
# lvs: netgen report reader, SPICE reader, missing tools

proc ::core::ng {name} {
    ::core::load_grader
    eflab::lvs::judge_netgen [::eflab::test::readfile [file join $::core::cases netgen $name]]
}

test grader-core/netgen-match-passes {netgen's report of the reference inv (saved) passes} -body {
    lindex [::core::ng match.txt] 0
} -result PASS

test grader-core/netgen-no-final-result-fails {the same report cut before its final result FAILs} -body {
    ::core::ng truncated.txt
} -result {FAIL {netgen report has no final result (run incomplete)}}

test grader-core/netgen-property-error-fails {a report whose final line says "match uniquely" but with a W property error FAILs} -body {
    set r [::core::ng property.txt]
    list [lindex $r 0] [string match "*property errors were found*" [lindex $r 1]] [string match "*delta=*" [lindex $r 1]]
} -result {FAIL 1 1}

test grader-core/netgen-no-elements-fails {netgen's "no elements ... Not checked" result (an empty schematic) FAILs} -body {
    set r [::core::ng noelements.txt]
    list [lindex $r 0] [string match "*did not compare*" [lindex $r 1]]
} -result {FAIL 1}

test grader-core/netgen-pin-mismatch-fails {a matched report with one **Mismatch** pin row and failed pin matching FAILs} -body {
    set s [::eflab::test::readfile [file join $::core::cases netgen match.txt]]
    set s [regsub -line {^Y +\|Y +$} $s "Y                                          |A                                          **Mismatch**"]
    set s [string map {"Cell pin lists are equivalent.\nDevice classes eflab__inv_1" "Top level cell failed pin matching.\nDevice classes eflab__inv_1"} $s]
    set r [eflab::lvs::judge_netgen $s]
    list [lindex $r 0] [string match "*Mismatch*" [lindex $r 1]] [string match "*failed pin matching*" [lindex $r 1]]
} -result {FAIL 1 1}

test grader-core/spice-subckt-reader {the SPICE reader joins continuation lines, stops ports at parameters and errors on a missing or unclosed subcircuit} -body {
    ::core::load_grader
    set f [file join [::eflab::test::scratch grader-core/spice] a.spice]
    ::eflab::test::writefile $f "* test\n.subckt c1 A\n+ Y VGND w=1\nX1 Y A VGND n\n+ w=0.5 l=0.15\n.ends\n.subckt c2 A\n"
    set d [eflab::lvs::read_subckt $f c1]
    list [dict get $d ports] [dict get $d devices] [catch {eflab::lvs::read_subckt $f c3}] [catch {eflab::lvs::read_subckt $f c2} e] [string match "*no .ends*" $e]
} -result {{A Y VGND} {{X1 Y A VGND n w=0.5 l=0.15}} 1 1 1}

test grader-core/lvs-schematic-missing-fails {a lab folder without the schematic: lvs FAILs} -body {
    set ctx [::core::refctx]
    dict set ctx lab [::eflab::test::scratch grader-core/no-schematic]
    set r [::core::call eflab::lvs::check_lvs $ctx]
    list [lindex $r 0] [string match "*missing schematic*" [lindex $r 1]]
} -result {FAIL 1}

test grader-core/lvs-setup-missing-nokit-fails {with the made-up kit name nokit the netgen setup is missing: lvs FAILs} -body {
    ::core::load_grader
    set k $eflab::grade::kit
    set eflab::grade::kit nokit
    set r [::core::call eflab::lvs::check_lvs [::core::refctx]]
    set eflab::grade::kit $k
    list [lindex $r 0] [string match "*missing netgen setup*nokit*" [lindex $r 1]]
} -result {FAIL 1}

# PATH without TOOL: the PATH folders holding it are replaced by a folder of links to their other
# entries.
proc ::core::path_without {tool dir} {
    set bin [file join $dir bin]
    file mkdir $bin
    set keep {}
    foreach p [split $::env(PATH) :] {
        if {$p eq ""} continue
        if {[file exists [file join $p $tool]]} {
            foreach f [glob -nocomplain -directory $p *] {
                set t [file tail $f]
                if {$t eq $tool || [file exists [file join $bin $t]]} continue
                file link -symbolic [file join $bin $t] $f
            }
        } else {
            lappend keep $p
        }
    }
    join [linsert $keep 0 $bin] :
}

test grader-core/netgen-missing-from-path-fails {netgen removed from PATH: lvs FAILs naming it, the grader ends with a SCORE line and exit 1} -body {
    set d [::eflab::test::scratch grader-core/no-netgen]
    set path [::core::path_without netgen $d]
    set r [::core::grade [file join $::core::root labs inv eflab__inv_1.mag] [file join $d out] \
        EFLAB_LAB=[file join $::core::root labs inv] EFLAB_CHECKS=lvs PATH=$path]
    list [dict get $r rc] [::core::st $r lvs] [string match "*netgen not found*" [::core::detail $r lvs]] [dict get $r score]
} -result {1 lvs=FAIL 1 0/15}

test grader-core/magic-missing-from-path-fails {magic removed from PATH: make grade exits non-zero and prints no passing check} -body {
    set d [::eflab::test::scratch grader-core/no-magic]
    set path [::core::path_without magic $d]
    lassign [::eflab::test::run env PATH=$path make -C $::core::root grade BUILD=[file join $d build]] rc text
    list [expr {$rc != 0}] [regexp -line {^CHECK \S+ PASS} $text] [string match "*magic*" $text]
} -result {1 0 1}

# ---------------------------------------------------------------------------------------------
# dc_physical and the device-free LVS of tap and fill cells

test grader-core/fill-rail-short-fails {a li1 strip from the VGND to the VPWR rail of the fill cell: dc_physical and lvs FAIL} -body {
    lassign [::core::patched grader-core/fill-short cells/eflab__fill_1.mag fill-rail-short.patch] d mag
    set r [::core::grade $mag [file join $d out] EFLAB_CHECKS=dc_physical,lvs]
    list [::core::st $r dc_physical lvs] [string match "*VPWR and VGND are one net*" [::core::detail $r dc_physical]]
} -result {{dc_physical=FAIL lvs=FAIL} 1}

test grader-core/fill-device-fails {a transistor added to the fill cell: dc_physical and lvs FAIL} -body {
    lassign [::core::patched grader-core/fill-device cells/eflab__fill_1.mag fill-device.patch] d mag
    set r [::core::grade $mag [file join $d out] EFLAB_CHECKS=dc_physical,lvs]
    list [::core::st $r dc_physical lvs] [string match "*1 device(s) extracted*" [::core::detail $r dc_physical]] \
        [string match "*the layout has 1*" [::core::detail $r lvs]]
} -result {{dc_physical=FAIL lvs=FAIL} 1 1}

test grader-core/dc-physical-netlist-missing-fails {dc_physical with its lvs.spice removed FAILs} -body {
    set ctx [::core::refctx]
    dict set ctx spice_lvs [file join [::eflab::test::scratch grader-core/dc-missing] lvs.spice]
    set r [::core::call eflab::lvs::check_dc_physical $ctx]
    list [lindex $r 0] [string match "*missing file*" [lindex $r 1]]
} -result {FAIL 1}

test grader-core/device-free-lvs-ties {the device-free comparison groups ports by the tap cell's body ties only} -body {
    ::core::load_grader
    list [eflab::lvs::group_names {VGND VPWR VNB VPB} {{VNB VGND} {VPB VPWR}}] [eflab::lvs::group_names {VGND VPWR VNB VPB} {}]
} -result {{{VGND VNB} {VPB VPWR}} {VGND VNB VPB VPWR}}

# ---------------------------------------------------------------------------------------------
# template: Magic runs on patched copies of the inv

foreach {row tag patch want} {
    template.site width-1v385   template-width-1v385.patch   "*is not a whole multiple of 0.46 um*"
    template.site width-1v375   template-width-1v375.patch   "*is not a whole multiple of 0.46 um*"
    template.site height-5v105  template-height-5v105.patch  "*is not the row height 5.1 um*"
    template.site height-5v095  template-height-5v095.patch  "*is not the row height 5.1 um*"
    template.wells-implants nsdm-0v765    template-nsdm-0v765.patch    "*nsdm at the left edge spans y 0.765 2.55 4.34 5.1, template 0.76 2.55 4.34 5.1*"
    template.wells-implants nsdm-0v755    template-nsdm-0v755.patch    "*nsdm at the left edge spans y 0.755 2.55 4.34 5.1, template 0.76 2.55 4.34 5.1*"
    template.wells-implants lvtn-0v765    template-lvtn-0v765.patch    "*lvtn at the left edge spans y 0.765 2.55, template 0.76 2.55*"
    template.wells-implants lvtn-0v755    template-lvtn-0v755.patch    "*lvtn at the left edge spans y 0.755 2.55, template 0.76 2.55*"
} {
    test $row/template-$tag-fails "template FAILs on the inv with $patch" -body {
        set r [::core::grade_mag_patch grader-core/template-$tag $patch template]
        list [::core::st $r template] [string match $want [::core::detail $r template]]
    } -result {template=FAIL 1}
}

test template.wells-implants/template-one-band-one-side-fails-alone {nsdm ended 0.005 um short of the right edge: template FAILs on that band and side only} -body {
    set r [::core::grade_mag_patch grader-core/template-nsdm-right template-nsdm-right-short.patch template]
    set d [::core::detail $r template]
    list [::core::st $r template] [string match "*1 template error(s): nsdm at the right edge*" $d] \
        [string match "*left edge*" $d] [string match "*psdm*" $d] [string match "*nwell*" $d] [string match "*lvtn*" $d]
} -result {template=FAIL 1 0 0 0 0}

test template.wells-implants/template-lvtn-one-side-fails-alone {the LVTN band ended 0.005 um short of the right edge: template FAILs on that band and side only} -body {
    set r [::core::grade_mag_patch grader-core/template-lvtn-right template-lvtn-right-short.patch template]
    set d [::core::detail $r template]
    list [::core::st $r template] [string match "*1 template error(s): lvtn at the right edge*" $d] \
        [string match "*left edge*" $d] [string match "*nsdm*" $d] [string match "*psdm*" $d] [string match "*nwell*" $d]
} -result {template=FAIL 1 0 0 0 0}

test template.wells-implants/template-lvtn-removed-fails {MASKHINTS_LVTN removed: template FAILs on lvtn at both edges, and on nothing else} -body {
    set r [::core::grade_mag_patch grader-core/template-lvtn-removed template-lvtn-removed.patch template]
    set d [::core::detail $r template]
    list [::core::st $r template] [string match "*2 template error(s): lvtn at the left edge spans y *, template 0.76 2.55*lvtn at the right edge spans y *, template 0.76 2.55*" $d] \
        [string match "*nsdm*" $d] [string match "*psdm*" $d] [string match "*nwell*" $d] [string match "*pin *" $d]
} -result {template=FAIL 1 0 0 0 0}

# Pin A's shape (x = 0.125..0.67, y = 2.105..2.565 um) shrunk to each of the four edges of the mcon
# square centred on the li1 grid point (0.23, 2.21) um (x = 0.145..0.315, y = 2.125..2.295 um), and
# 0.005 um past each of them.
foreach {tag patch side} {
    x0v150      template-pin-a-x0v150.patch      "left edge at x = 0.150 um"
    y2v130      template-pin-a-y2v130.patch      "lower edge at y = 2.130 um"
    right-0v310 template-pin-a-right-0v310.patch "right edge at x = 0.310 um"
    top-2v290   template-pin-a-top-2v290.patch   "upper edge at y = 2.290 um"
} {
    test template.li1-tracks/template-pin-a-$tag-no-mcon-site-fails-alone "pin A's shape with its $side, 0.005 um inside the mcon square: template FAILs on pin A, pin Y passes" -body {
        set r [::core::grade_mag_patch grader-core/template-pin-a-$tag $patch template]
        set d [::core::detail $r template]
        list [::core::st $r template] [string match "*1 template error(s): pin A:*encloses no mcon square centred on a li1 grid point*" $d] [string match "*pin Y*" $d]
    } -result {template=FAIL 1 0}
}
foreach {tag patch side} {
    x0v145      template-pin-a-x0v145.patch      "left edge at x = 0.145 um"
    y2v125      template-pin-a-y2v125.patch      "lower edge at y = 2.125 um"
    right-0v315 template-pin-a-right-0v315.patch "right edge at x = 0.315 um"
    top-2v295   template-pin-a-top-2v295.patch   "upper edge at y = 2.295 um"
} {
    test template.li1-tracks/template-pin-a-$tag-mcon-site-on-edge-passes "pin A's shape with its $side, on the mcon square's edge: template PASSes" -body {
        set r [::core::grade_mag_patch grader-core/template-pin-a-$tag $patch template]
        ::core::st $r template
    } -result template=PASS
}

test template.li1-tracks/template-pin-grid-point-without-mcon-site-fails {pin A's shape from x = 0.23 um holds the grid point (0.23, 2.21) on its edge but encloses no mcon square: template FAILs on pin A} -body {
    set r [::core::grade_mag_patch grader-core/template-pin-a-0v230 template-pin-a-x0v230.patch template]
    set d [::core::detail $r template]
    list [::core::st $r template] [string match "*1 template error(s): pin A:*encloses no mcon square centred on a li1 grid point*" $d] [string match "*pin Y*" $d]
} -result {template=FAIL 1 0}

test grader-core/template-gds-missing-fails {template with the cell's GDS removed FAILs} -body {
    set ctx [::core::refctx]
    dict set ctx gds [file join [::eflab::test::scratch grader-core/template-nogds] eflab__inv_1.gds]
    set r [::core::call eflab::template::check $ctx]
    list [lindex $r 0] [string match "*missing*eflab__inv_1.gds*" [lindex $r 1]]
} -result {FAIL 1}

test grader-core/template-python-unset-fails {PYTHON_EXE unset: template FAILs naming it} -body {
    set r [::core::call eflab::template::check [::core::refctx] PYTHON_EXE -unset]
    list [lindex $r 0] [string match "*PYTHON_EXE is not set*" [lindex $r 1]]
} -result {FAIL 1}

test grader-core/grid-point-limits {a box holds a li1 grid point with the point on an edge, not 0.005 um beside it} -body {
    ::core::load_grader
    list [eflab::geom::has_grid_point {230 170 230 170}] [eflab::geom::has_grid_point {235 170 685 170}] \
         [eflab::geom::has_grid_point {140 2195 670 2565}] [eflab::geom::has_grid_point {140 2215 670 2545}] \
         [eflab::geom::has_grid_point {240 180 680 500}]
} -result {1 0 1 0 0}

test grader-core/mcon-site-limits {a box encloses an mcon site when the 0.17 um square centred on a li1 grid point lies inside it, edges included; 5 nm short on any side fails} -body {
    ::core::load_grader
    set r {}
    foreach b {{145 2125 315 2295} {150 2125 315 2295} {145 2130 315 2295} {145 2125 310 2295} {145 2125 315 2290}
               {125 2105 670 2565} {140 2195 670 2565} {1065 2040 1235 2720}} {
        lappend r [eflab::geom::has_mcon_site $b]
    }
    set r
} -result {1 0 0 0 0 1 0 1}

# ---------------------------------------------------------------------------------------------
# lef: committed-LEF copies (patches) checked against the reference run's layout

proc ::core::lefcheck {patch} {
    set ctx [::core::refctx]
    if {$patch eq ""} {
        set f [file join $::core::root lib eflab__inv_1.lef]
    } else {
        lassign [::core::patched grader-core/lef-[file rootname $patch] lib/eflab__inv_1.lef $patch] d f
    }
    ::core::call eflab::lef::check $ctx EFLAB_LEF $f
}

test grader-core/lef-committed-passes {the committed LEF checked against the reference run passes} -body {
    ::core::lefcheck ""
} -result {PASS {regenerated LEF matches template and layout; committed eflab__inv_1.lef equal}}

foreach {tag patch want} {
    garbled-rect     lef-garbled-rect.patch     "*RECT at line *: expected 4 numbers*"
    garbled-keyword  lef-garbled-keyword.patch  "*unsupported statement 'RECTT'*"
    truncated        lef-truncated.patch        "*unexpected end of file*"
} {
    test grader-core/lef-$tag-fails "a committed LEF copy with $patch FAILs on the parse" -body {
        set r [::core::lefcheck $patch]
        list [lindex $r 0] [string match $want [lindex $r 1]]
    } -result {FAIL 1}
}

test grader-core/lef-committed-missing-fails {a reference cell whose committed LEF is missing FAILs} -body {
    set r [::core::call eflab::lef::check [::core::refctx] EFLAB_LEF [file join [::eflab::test::scratch grader-core/lef-missing] eflab__inv_1.lef]]
    list [lindex $r 0] [string match "*committed LEF*is missing*" [lindex $r 1]]
} -result {FAIL 1}

# Pin A's RECT (x = 0.125..0.67, y = 2.105..2.565 um, its whole li1 pad; the committed LEF, which
# passes above, is the case on each of the pad's four edges) widened by 0.005 um past each edge of
# the pad: off the net.
foreach {tag patch rect} {
    right-0v675  lef-pin-a-x1v675.patch       {0.125 2.105 0.675 2.565}
    left-0v120   lef-pin-a-left-0v120.patch   {0.12 2.105 0.67 2.565}
    bottom-2v100 lef-pin-a-bottom-2v100.patch {0.125 2.1 0.67 2.565}
    top-2v570    lef-pin-a-top-2v570.patch    {0.125 2.105 0.67 2.57}
} {
    test grader-core/lef-rect-$tag-beyond-shape-fails-alone "pin A's RECT widened 0.005 um past its li1 pad ($tag): FAIL on pin A only" -body {
        set r [::core::lefcheck $patch]
        list [lindex $r 0] [string match "*committed: PIN A RECT $rect on li1 is off the layout's li1 of net A*" [lindex $r 1]] \
            [string match "*PIN Y*" [lindex $r 1]]
    } -result {FAIL 1 0}
}

# Pin A's RECT shrunk on its pad to each of the four edges of the mcon square centred on the li1
# grid point (0.23, 2.21) um (x = 0.145..0.315, y = 2.125..2.295 um), and 0.005 um past each of
# them; and to x = 0.23 um, where it holds the grid point but no mcon square.
foreach {tag patch what} {
    x0v150     lef-pin-a-x0v150.patch     "x = 0.150..0.67 um, 0.005 um inside the mcon square's left edge"
    y2v130     lef-pin-a-y2v130.patch     "y = 2.130..2.565 um, 0.005 um above the mcon square's lower edge"
    right-0v310 lef-pin-a-right-0v310.patch "x = 0.125..0.310 um, 0.005 um inside the mcon square's right edge"
    top-2v290  lef-pin-a-top-2v290.patch  "y = 2.105..2.290 um, 0.005 um below the mcon square's upper edge"
    x0v230     lef-pin-a-x0v230.patch     "x = 0.23..0.67 um, holding the grid point (0.23, 2.21) but no mcon square"
} {
    test grader-core/lef-rect-$tag-no-mcon-site-fails "pin A's RECT shrunk to $what: FAIL on the mcon-site rule" -body {
        set r [::core::lefcheck $patch]
        list [lindex $r 0] [string match "*committed: PIN A has no li1 RECT that lies on its net and encloses an mcon square centred on a li1 grid point*" [lindex $r 1]]
    } -result {FAIL 1}
}
foreach {tag patch what} {
    x0v145     lef-pin-a-x0v145.patch     "x = 0.145..0.67 um, its left edge on the mcon square's"
    y2v125     lef-pin-a-y2v125.patch     "y = 2.125..2.565 um, its lower edge on the mcon square's"
    right-0v315 lef-pin-a-right-0v315.patch "x = 0.125..0.315 um, its right edge on the mcon square's"
    top-2v295  lef-pin-a-top-2v295.patch  "y = 2.105..2.295 um, its upper edge on the mcon square's"
} {
    test grader-core/lef-rect-$tag-mcon-site-on-edge-geometry-passes "pin A's RECT at $what: the geometry rules pass (only the equality with the regenerated LEF fails)" -body {
        set r [::core::lefcheck $patch]
        list [lindex $r 0] [string match "1 LEF error(s): committed LEF eflab__inv_1.lef differs*" [lindex $r 1]]
    } -result {FAIL 1}
}

# The RECTs of the patches above sit where the limits are: one edge moved, to the pad's edge plus
# or minus 0.005 um (Magic's grid), or to an edge of the mcon square (the kit's ct.1 cut, from the
# relaxed-rule table) centred on the li1 grid point of the specification (§3.2) whose square lies in
# the pad, or 0.005 um inside it; the pad is pin A's RECT in the committed LEF.
proc ::core::rect_of_patch {patch sign} {
    set t [::eflab::test::readfile [file join $::core::faults $patch]]
    if {![regexp -line "^\\$sign\\s+RECT (\\S+) (\\S+) (\\S+) (\\S+) ;\\s*\$" $t -> a b c d]} { error "$patch: no '$sign RECT' line" }
    list $a $b $c $d
}
test grader-core/lef-pin-patches-at-the-limits {each lef-pin-a patch moves one edge of pin A's RECT to the limit it is named for, from the specification's li1 grid and the ct.1 cut} -body {
    ::core::load_grader
    if {![namespace exists ::eflab::rules]} { source [file join $::core::root template rules.tcl] }
    set step 0.005
    set h [expr {[dict get [eflab::rules::get ct.1] relaxed] / 2.0}]
    lassign [::eflab::test::spec 3.2.li1_grid_x_um] gx0 gdx
    lassign [::eflab::test::spec 3.2.li1_grid_y_um] gy0 gdy
    set lef [::eflab::test::readfile [file join $::core::root lib eflab__inv_1.lef]]
    regexp {PIN A\s.*?LAYER li1 ;\s+RECT (\S+) (\S+) (\S+) (\S+) ;} $lef -> px0 py0 px1 py1
    # the grid point whose mcon square lies in the pad (the only one: checked)
    set pts {}
    for {set k 0} {$gx0 + $k * $gdx <= $px1} {incr k} {
        for {set j 0} {$gy0 + $j * $gdy <= $py1} {incr j} {
            set x [expr {$gx0 + $k * $gdx}]; set y [expr {$gy0 + $j * $gdy}]
            if {$x - $h >= $px0 - 1e-9 && $y - $h >= $py0 - 1e-9 && $x + $h <= $px1 + 1e-9 && $y + $h <= $py1 + 1e-9} { lappend pts [list $x $y] }
        }
    }
    lassign [lindex $pts 0] gx gy
    set sq [list [expr {$gx - $h}] [expr {$gy - $h}] [expr {$gx + $h}] [expr {$gy + $h}]]
    set pad [list $px0 $py0 $px1 $py1]
    set r [list [llength $pts]]
    foreach {patch edge want} [list \
        lef-pin-a-left-0v120.patch   0 [expr {$px0 - $step}] \
        lef-pin-a-bottom-2v100.patch 1 [expr {$py0 - $step}] \
        lef-pin-a-x1v675.patch       2 [expr {$px1 + $step}] \
        lef-pin-a-top-2v570.patch    3 [expr {$py1 + $step}] \
        lef-pin-a-x0v150.patch       0 [expr {[lindex $sq 0] + $step}] \
        lef-pin-a-y2v130.patch       1 [expr {[lindex $sq 1] + $step}] \
        lef-pin-a-right-0v310.patch  2 [expr {[lindex $sq 2] - $step}] \
        lef-pin-a-top-2v290.patch    3 [expr {[lindex $sq 3] - $step}] \
        lef-pin-a-x0v145.patch       0 [lindex $sq 0] \
        lef-pin-a-y2v125.patch       1 [lindex $sq 1] \
        lef-pin-a-right-0v315.patch  2 [lindex $sq 2] \
        lef-pin-a-top-2v295.patch    3 [lindex $sq 3] \
        lef-pin-a-x0v230.patch       0 $gx] {
        set old [::core::rect_of_patch $patch -]
        set new [::core::rect_of_patch $patch +]
        set ok 1
        for {set i 0} {$i < 4} {incr i} {
            set w [expr {$i == $edge ? $want : [lindex $pad $i]}]
            if {abs([lindex $old $i] - [lindex $pad $i]) > 1e-9 || abs([lindex $new $i] - $w) > 1e-9} { set ok 0 }
        }
        lappend r [expr {$ok ? "ok" : "$patch: [join $new { }]"}]
    }
    set r
} -result {1 ok ok ok ok ok ok ok ok ok ok ok ok ok}

# ---------------------------------------------------------------------------------------------
# xor: copies of a kit cell made at run time from the kit's GDS, in build/tests only

proc ::core::kitcopy {name shift} {
    set d [::eflab::test::scratch grader-core/xor-$name]
    set gds [file join $d eflab__x_1.gds]
    set kit [file join [::core::need PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
    lassign [::eflab::test::run [::core::need PYTHON_EXE] [file join $::core::cases make_kit_copy.py] $kit sky130_fd_sc_hd__nand2_1 $gds $name $shift] rc out
    if {$rc} { error "make_kit_copy.py: $out" }
    dict create cell eflab__x_1 gds $gds out $d
}

test grader-core/xor-reference-passes {the reference inv equals no kit cell; every kit cell compared} -body {
    set r [::core::call eflab::xor::check [::core::refctx]]
    list [lindex $r 0] [regexp {among (\d+) kit cells} [lindex $r 1] -> n] [expr {$n > 400}]
} -result {PASS 1 1}

foreach {tag how} {plain "as drawn" moved "moved by (1.23, -0.77) um" mirrored "mirrored about the x axis"} {
    test grader-core/xor-kit-copy-$tag-fails "a renamed copy of sky130_fd_sc_hd__nand2_1, $how: xor FAILs naming it" -body {
        set r [::core::call eflab::xor::check [::core::kitcopy $tag 0]]
        list [lindex $r 0] [string match "*equal to kit cell(s) sky130_fd_sc_hd__nand2_1*" [lindex $r 1]]
    } -result {FAIL 1}
}

foreach {tag shift} {poly-plus-5nm 5 poly-minus-5nm -5} {
    test grader-core/xor-kit-copy-$tag-passes "the nand2_1 copy with one poly shape shifted by $shift nm is not equal" -body {
        lindex [::core::call eflab::xor::check [::core::kitcopy plain $shift]] 0
    } -result PASS
}

test grader-core/xor-nokit-fails {with the made-up kit name nokit the library is missing: xor FAILs} -body {
    ::core::load_grader
    set k $eflab::grade::kit
    set eflab::grade::kit nokit
    set r [::core::call eflab::xor::check [::core::refctx]]
    set eflab::grade::kit $k
    list [lindex $r 0] [string match "*missing kit library*nokit*" [lindex $r 1]]
} -result {FAIL 1}

test grader-core/xor-output-judge {xor.py output: zero compared, a missing count and an unparsed line each FAIL} -body {
    ::core::load_grader
    set ok "layers 65/20 66/20 68/20\ncell_shapes 5\ncompared 446\nxored 0"
    list [lindex [eflab::xor::judge $ok] 0] \
         [eflab::xor::judge "layers 65/20 66/20 68/20\ncell_shapes 5\ncompared 0\nxored 0"] \
         [lindex [eflab::xor::judge "layers 65/20 66/20 68/20\ncell_shapes 5\nxored 0"] 0] \
         [lindex [eflab::xor::judge "$ok\nTraceback (most recent call last):"] 0] \
         [lindex [eflab::xor::judge "layers 65/20 66/20\ncompared 446\nxored 0"] 0]
} -result {PASS {FAIL {no kit cell was compared}} FAIL FAIL FAIL}

cleanupTests
