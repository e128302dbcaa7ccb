source [file join [file dirname [file normalize [info script]]] lib.tcl]
# The cell template (EFLAB specification §3.1, §3.2): the technology LEF's SITE, the template
# constants against the specification's values, the rails and the tap policy.  Pins, wells and
# implants on patched copies: tests/test_grader_core.tcl (template.li1-tracks/..., template.wells-implants/...).
set root $::eflab::test::root
source [file join $root template template.tcl]
source [file join $root template cells.tcl]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

proc site_of {tlef name} {
    set s [::eflab::test::readfile $tlef]
    if {![regexp "SITE $name\\s+(.*?)END $name" $s -> body]} { return "" }
    set r {}
    if {[regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> w h]} { lappend r size $w $h }
    if {[regexp {CLASS\s+(\S+)\s*;} $body -> c]} { lappend r class $c }
    if {[regexp {SYMMETRY\s+([^;]+);} $body -> y]} { lappend r symmetry [string trim $y] }
    return $r
}
proc grade {name mag checks} {
    set d [::eflab::test::scratch template/$name]
    lassign [::eflab::test::run env EFLAB_MAG=$mag EFLAB_OUT=[file join $d out] EFLAB_CHECKS=$checks \
        EFLAB_REFERENCE=0 magic -dnull -noconsole -rcfile $::magicrc [file join $::root grader grade.tcl] < /dev/null] rc out
    set st {}
    foreach c [split $checks ,] {
        if {[regexp -line "^CHECK $c (PASS|FAIL) " $out -> s]} { lappend st $c=$s } else { lappend st $c=missing }
    }
    list $rc $st
}

test template.site/constants-equal-spec {template.tcl's site, row and li1 grid equal the specification's values} -body {
    list [expr {$eflab::tpl::site_name eq [::eflab::test::spec 3.1.site_name]}] \
         [expr {$eflab::tpl::site_w == [::eflab::test::spec 3.1.site_width_um]}] \
         [expr {$eflab::tpl::row_h == [::eflab::test::spec 3.1.row_height_um]}] \
         [expr {$eflab::tpl::tracks == [::eflab::test::spec 3.1.tracks]}] \
         [expr {$eflab::tpl::track_pitch == [::eflab::test::spec 3.1.track_pitch_um]}] \
         [expr {[list $eflab::tpl::li1_x0 $eflab::tpl::li1_dx] eq [::eflab::test::spec 3.2.li1_grid_x_um]}] \
         [expr {[list $eflab::tpl::li1_y0 $eflab::tpl::li1_dy] eq [::eflab::test::spec 3.2.li1_grid_y_um]}] \
         [expr {abs($eflab::tpl::tracks * $eflab::tpl::track_pitch - $eflab::tpl::row_h) < 1e-9}]
} -result {1 1 1 1 1 1 1 1}
test template.site/techlef-defines-site {the generated technology LEF defines SITE eflab15t CLASS CORE SYMMETRY Y SIZE 0.46 BY 5.10} -body {
    set d [::eflab::test::scratch template/techlef]
    lassign [::eflab::test::run tclsh [file join $root template techlef.tcl] [file join $d t.tlef]] rc out
    list $rc [site_of [file join $d t.tlef] eflab15t]
} -result {0 {size 0.46 5.10 class CORE symmetry Y}}
test template.site/techlef-nokit-fails {with the made-up kit root nokit the generator fails and writes nothing} -body {
    set d [::eflab::test::scratch template/techlef-nokit]
    lassign [::eflab::test::run env PDK_ROOT=[file join $d nokit] tclsh [file join $root template techlef.tcl] [file join $d t.tlef]] rc out
    list [expr {$rc != 0}] [file exists [file join $d t.tlef]]
} -result {1 0}
test template.site/techlef-garbled-kit-fails {a kit technology LEF with no SITE/LAYER section makes the generator fail} -body {
    set d [::eflab::test::scratch template/techlef-garbled]
    set kit [file join $d nokit sky130A libs.ref sky130_fd_sc_hd techlef]
    file mkdir $kit
    ::eflab::test::writefile [file join $kit sky130_fd_sc_hd__nom.tlef] "VERSION 5.7 ;\nEND LIBRARY\n"
    lassign [::eflab::test::run env PDK_ROOT=[file join $d nokit] tclsh [file join $root template techlef.tcl] [file join $d t.tlef]] rc out
    list [expr {$rc != 0}] [file exists [file join $d t.tlef]]
} -result {1 0}
test template.site/every-cell-width-on-site-grid {every cell's outline is a whole number of sites wide and one row tall} -body {
    set bad {}
    foreach c [eflab::cells::names] {
        set s [::eflab::test::readfile [file join $root [eflab::cells::get $c mag]]]
        regexp -line {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $s -> x0 y0 x1 y1
        set w [expr {($x1-$x0)*0.005}]; set h [expr {($y1-$y0)*0.005}]
        set k [expr {$w / $eflab::tpl::site_w}]
        if {$x0 != 0 || $y0 != 0 || abs($k - round($k)) > 1e-9 || abs($h - $eflab::tpl::row_h) > 1e-9} { lappend bad "$c $w x $h" }
    }
    set bad
} -result {}

foreach c [eflab::cells::names] {
    test template.rails/$c-passes "the grader's template check passes $c (rails, pins, wells, implant bands)" -body {
        grade ref-$c [file join $root [eflab::cells::get $c mag]] template
    } -result {0 template=PASS}
}
foreach {tag patch} {narrow template-rail-narrow.patch wide template-rail-wide.patch} {
    test template.rails/rail-$tag-fails "the VPWR met1 rail 0.005 um too $tag: template FAILs" -body {
        set d [::eflab::test::scratch template/rail-$tag-src]
        set mag [::eflab::test::patched_copy [file join $root labs inv eflab__inv_1.mag] [file join $root tests faults $patch] $d]
        grade rail-$tag $mag template
    } -result {1 template=FAIL}
}

# Tap policy (template/template.md): tap cell, largest tap distance, derived from the kit's
# latch-up distance less the §3.3 margin.
test template.tap-policy/distance-within-latch-up-less-margin {half the tap distance plus the tap's inner offset stays within LU.2/LU.3 less the margin} -body {
    set lu [expr {$eflab::tpl::lu_dist_um - [::eflab::test::spec 3.3.margin_linear_um]}]
    set half [expr {$eflab::tpl::tap_max_dist_um / 2.0 + 0.20}]
    list [expr {$half < $lu}] [expr {abs($eflab::tpl::tap_max_dist_um / $eflab::tpl::site_w - round($eflab::tpl::tap_max_dist_um / $eflab::tpl::site_w)) < 1e-9}]
} -result {1 1}
test template.tap-policy/kit-latch-up-distance {the 15.0 um latch-up distance is the kit's (Magic tech file, LU.2 and LU.3)} -body {
    set t [::eflab::test::readfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    list [regexp {must be < 15\.0um \(LU\.2\)} $t] [regexp {must be < 15\.0um \(LU\.3\)} $t] [expr {$eflab::tpl::lu_dist_um == 15.0}]
} -result {1 1 1}
test template.tap-policy/documented {template.md names the tap cell and the largest tap distance of template.tcl} -body {
    set md [::eflab::test::readfile [file join $root template template.md]]
    list [string match "*`$eflab::tpl::tap_cell`*" $md] [string match "*[format %.2f $eflab::tpl::tap_max_dist_um] um*" $md]
} -result {1 1}

# Tap policy in a placed block: scripts/tap_policy.tcl on self-written DEFs and on the routed block.
proc tapcheck {def} {
    ::eflab::test::run tclsh [file join $::root scripts tap_policy.tcl] $def {*}[glob [file join $::root lib *.lef]]
}
foreach {tag want} {ok 0 gap 1 noend 1 garbled 2 count 2} {
    test template.tap-policy/checker-$tag "tap_policy.tcl on tests/cases/tap/$tag.def.txt exits $want" -body {
        lindex [tapcheck [file join $::eflab::test::cases tap $tag.def.txt]] 0
    } -result $want
}
test template.tap-policy/checker-missing-def-fails {a missing DEF is an error} -body {
    lindex [tapcheck /nonexistent/block.def] 0
} -result 2
test template.tap-policy/routed-block {the routed block's rows start and end with a tap cell, taps at most the largest distance apart} -body {
    set def [file join $::eflab::test::build block pnr ring.def]
    lassign [tapcheck $def] rc out
    list $rc [regexp {TAPPOLICY PASS} $out]
} -result {0 1}
cleanupTests
