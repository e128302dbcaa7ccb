# EFLAB grader: Tcl side of grader/geom.py (layout geometry queries through KLayout's Python
# module, run with $PYTHON_EXE).  Coordinates are integers in the GDS database unit (nm).
namespace eval eflab::geom {
    variable timeout_s 120
    # sky130 GDS layer numbers used by the template and LEF checks
    variable L [dict create boundary 235/4 nwell 64/20 nsdm 93/44 psdm 94/20 diff 65/20 poly 66/20 \
        li1 67/20 li1_text 67/5 li1_pin 67/16 met1 68/20 met1_text 68/5 met1_pin 68/16 \
        met2 69/20 met2_text 69/5 met2_pin 69/16 nwell_pin 64/16 pwell_pin 122/16 lvtn 125/44]
    variable power_names {VPWR VGND VPB VNB}
    variable here [file dirname [file normalize [info script]]]
}

# microns -> integer nm
proc eflab::geom::nm {um} { expr {int(round($um * 1000.0))} }

# Run the queries (a list of lists "ID query args...") on GDS/TOP.  Returns a dict ID -> result
# list.  Errors when Python or the klayout module is missing, geom.py fails, or an answer is missing.
proc eflab::geom::query {gds top queries {log ""}} {
    variable timeout_s
    set py [eflab::grade::env PYTHON_EXE]
    if {![file executable $py]} { error "PYTHON_EXE ($py) is not an executable" }
    if {![file exists $gds]} { error "missing $gds" }
    set qf [file join [file dirname $gds] geom_[file rootname [file tail $gds]]_[pid].q]
    set s ""
    foreach q $queries { append s [join $q " "] \n }
    eflab::grade::writefile $qf $s
    set script [file join $eflab::grade::root grader geom.py]
    lassign [eflab::grade::run_timed $log $timeout_s $py $script $gds $top $qf] rc out
    file delete -force $qf
    if {$rc != 0} { error "geom.py failed (exit $rc): [lindex [split [string trim $out] \n] end]" }
    set res [dict create]
    foreach line [split $out \n] {
        if {[string trim $line] eq ""} continue
        if {[catch {lrange $line 1 end} r]} { error "geom.py: unparsed line: $line" }
        dict set res [lindex $line 0] $r
    }
    foreach q $queries {
        if {![dict exists $res [lindex $q 0]]} { error "geom.py gave no answer to query [lindex $q 0]" }
    }
    return $res
}

# True when box {x0 y0 x1 y1} (nm, edges included) contains a point of the li1 pin grid
# (EFLAB specification §3.2: x = 0.23 + 0.46k, y = 0.17 + 0.34k).
proc eflab::geom::has_grid_point {box} {
    lassign $box x0 y0 x1 y1
    foreach {lo hi o d} [list $x0 $x1 [nm $eflab::tpl::li1_x0] [nm $eflab::tpl::li1_dx] \
                              $y0 $y1 [nm $eflab::tpl::li1_y0] [nm $eflab::tpl::li1_dy]] {
        # smallest grid value >= lo
        set k [expr {int(ceil(double($lo - $o) / $d))}]
        if {$o + $k * $d > $hi} { return 0 }
    }
    return 1
}

# True when box {x0 y0 x1 y1} (nm, edges included) encloses an mcon square (the kit's ct.1 cut
# size, from the relaxed-rule table, where the size stays exact) centred on a point of the li1 pin
# grid: a router can drop its mcon there without adding li1 (the kit's li1 enclosure of mcon is 0).
proc eflab::geom::has_mcon_site {box} {
    if {![namespace exists ::eflab::rules]} {
        variable here
        source [file join [file dirname $here] template rules.tcl]
    }
    set h [expr {[nm [dict get [eflab::rules::get ct.1] relaxed]] / 2}]
    lassign $box x0 y0 x1 y1
    has_grid_point [list [expr {$x0 + $h}] [expr {$y0 + $h}] [expr {$x1 - $h}] [expr {$y1 - $h}]]
}

# The FIXED_BBOX of the graded cell's .mag in nm: {x0 y0 x1 y1}.
proc eflab::geom::fixed_bbox_nm {ctx} {
    set mag [file join [dict get $ctx src] [dict get $ctx cell].mag]
    if {![regexp -line {^magscale 1 2\s*$} [eflab::grade::readfile $mag]]} {
        error "$mag is not in 'magscale 1 2' units (0.005 um)"
    }
    set r {}
    foreach v [eflab::views::fixed_bbox $mag] { lappend r [expr {$v * 5}] }
    return $r
}
