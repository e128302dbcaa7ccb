# EFLAB grader check "template": the cell against the template of EFLAB specification §3.1/§3.2,
# whose values are in template/template.tcl.  Checked on the .mag's FIXED_BBOX and on the GDS the
# views wrote (flattened, through grader/geom.py):
#   - FIXED_BBOX with its origin at 0,0, a width that is a whole multiple of the site width, and
#     the row height; the GDS boundary (235/4) equal to it;
#   - met1 rails of the template's width along y = 0 (VGND) and y = row height (VPWR), over the
#     full cell width, and nothing else of met1 at the cell's left and right edges; the VGND and
#     VPWR texts on those rails;
#   - every li1 pin shape (67/16) named by a text and, unless it is a supply or body pin,
#     enclosing an mcon square centred on a point of the li1 pin grid (a router's mcon lands on
#     the pin's own li1); no signal pin on another layer;
#   - n-well (64/20), nsdm (93/44), psdm (94/20) and lvtn (125/44) at the left edge (x = 0 .. 1 nm)
#     and at the right edge (x = W-1 nm .. W) covering exactly the template's y bands.
source [file join [file dirname [file dirname [file normalize [info script]]]] geom.tcl]
namespace eval eflab::template {}

# The template's bands of a layer (nsdm, psdm, lvtn, nwell) as a sorted flat list of nm y values.
proc eflab::template::bands {layer} {
    set iv {}
    if {$layer eq "nwell"} {
        lappend iv [lmap v $eflab::tpl::nwell_y {eflab::geom::nm $v}]
    } else {
        foreach {l yr} $eflab::tpl::bands {
            if {$l eq $layer} { lappend iv [lmap v $yr {eflab::geom::nm $v}] }
        }
    }
    # merge touching bands, as the merged layer shows them
    set iv [lsort -integer -index 0 $iv]
    set out {}
    foreach i $iv {
        if {[llength $out] && [lindex $out end 1] >= [lindex $i 0]} {
            lset out end 1 [expr {max([lindex $out end 1], [lindex $i 1])}]
        } else {
            lappend out $i
        }
    }
    concat {*}$out
}

# Judge the cell; returns the list of failures (empty: pass) and sets detail notes in NOTESVAR.
proc eflab::template::judge {ctx notesvar} {
    upvar $notesvar notes
    set notes {}
    set L $eflab::geom::L
    set fail {}
    lassign [eflab::geom::fixed_bbox_nm $ctx] x0 y0 x1 y1
    set W [expr {$x1 - $x0}]; set H [expr {$y1 - $y0}]
    set site [eflab::geom::nm $eflab::tpl::site_w]
    set rowh [eflab::geom::nm $eflab::tpl::row_h]
    if {$x0 != 0 || $y0 != 0} { lappend fail "FIXED_BBOX origin is [expr {$x0/1000.0}],[expr {$y0/1000.0}], not 0,0" }
    if {$W <= 0 || $W % $site} { lappend fail "width [expr {$W/1000.0}] um is not a whole multiple of [expr {$site/1000.0}] um" }
    if {$H != $rowh} { lappend fail "height [expr {$H/1000.0}] um is not the row height [expr {$rowh/1000.0}] um" }
    lappend notes "[expr {$W/1000.0}] x [expr {$H/1000.0}] um"
    set rh [eflab::geom::nm $eflab::tpl::rail_met1_half]
    set rails [list VGND [list $x0 [expr {$y0-$rh}] $x1 [expr {$y0+$rh}]] \
                    VPWR [list $x0 [expr {$y1-$rh}] $x1 [expr {$y1+$rh}]]]
    set edges [list left [list $x0 [expr {$x0+1}]] right [list [expr {$x1-1}] $x1]]
    set q {}
    lappend q [list dbu dbu] [list bnd shapes [dict get $L boundary]] [list texts texts] \
        [list pins shapes [dict get $L li1_pin]]
    foreach p {met1_pin met2_pin} { lappend q [list $p shapes [dict get $L $p]] }
    dict for {r box} $rails { lappend q [list rail_$r covers [dict get $L met1] {*}$box] }
    foreach lay {met1 nwell nsdm psdm lvtn} {
        dict for {side xs} $edges { lappend q [list col_${lay}_$side column [dict get $L $lay] {*}$xs] }
    }
    set a [eflab::geom::query [dict get $ctx gds] [dict get $ctx cell] $q]
    if {[dict get $a dbu] != 0.001} { return [list "GDS database unit is [dict get $a dbu] um, not 0.001"] }
    # boundary
    set bnd [dict get $a bnd]
    if {$bnd ne [list [list B $x0 $y0 $x1 $y1]]} {
        lappend fail "GDS boundary 235/4 is '$bnd', not the FIXED_BBOX box"
    }
    # rails
    set railcols [list [expr {$y0-$rh}] [expr {$y0+$rh}] [expr {$y1-$rh}] [expr {$y1+$rh}]]
    dict for {r box} $rails {
        if {[dict get $a rail_$r] ne "1"} { lappend fail "met1 does not cover the $r rail [lmap v $box {expr {$v/1000.0}}]" }
    }
    dict for {side xs} $edges {
        set got [dict get $a col_met1_$side]
        if {$got ne $railcols} { lappend fail "met1 at the $side edge spans y [um_list $got], not the rails [um_list $railcols]" }
    }
    set texts [dict get $a texts]
    foreach {r box} $rails {
        set ok 0
        foreach t $texts {
            lassign $t tl name tx ty
            if {$tl eq [dict get $L met1_text] && $name eq $r && [inside $tx $ty $box]} { set ok 1 }
        }
        if {!$ok} { lappend fail "no $r text on met1 ([dict get $L met1_text]) on its rail" }
    }
    # wells and implants
    foreach lay {nwell nsdm psdm lvtn} {
        set want [bands $lay]
        dict for {side xs} $edges {
            set got [dict get $a col_${lay}_$side]
            if {$got ne $want} {
                lappend fail "$lay at the $side edge spans y [um_list $got], template [um_list $want]"
            }
        }
    }
    # pins
    set npins 0
    foreach s [dict get $a pins] {
        lassign $s kind px0 py0 px1 py1
        set names {}
        foreach t $texts {
            lassign $t tl name tx ty
            if {$tl eq [dict get $L li1_text] && [inside $tx $ty [list $px0 $py0 $px1 $py1]]} { lappend names $name }
        }
        set where "li1 pin shape [um_list [list $px0 $py0 $px1 $py1]]"
        if {![llength $names]} { lappend fail "$where has no text on [dict get $L li1_text]"; continue }
        if {[llength [lsort -unique $names]] > 1} { lappend fail "$where holds texts [lsort -unique $names]"; continue }
        set name [lindex $names 0]
        if {$name in $eflab::geom::power_names} continue
        incr npins
        if {$kind ne "B"} { lappend fail "pin $name: $where is not a rectangle"; continue }
        if {![eflab::geom::has_mcon_site [list $px0 $py0 $px1 $py1]]} {
            lappend fail "pin $name: $where encloses no mcon square centred on a li1 grid point (x = 0.23 + 0.46k, y = 0.17 + 0.34k)"
        }
    }
    foreach p {met1_pin met2_pin} {
        set tl [dict get $L [string map {_pin _text} $p]]
        foreach s [dict get $a $p] {
            lassign $s kind px0 py0 px1 py1
            foreach t $texts {
                lassign $t ttl name tx ty
                if {$ttl eq $tl && $name ni {VPWR VGND} && [inside $tx $ty [list $px0 $py0 $px1 $py1]]} {
                    lappend fail "pin $name is on [string map {_pin {}} $p], the template puts signal pins on li1"
                }
            }
        }
    }
    lappend notes "$npins signal pin shape(s), each enclosing an mcon on the li1 grid"
    return $fail
}

proc eflab::template::inside {x y box} {
    lassign $box x0 y0 x1 y1
    expr {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1}
}
proc eflab::template::um_list {l} {
    join [lmap v $l {format %g [expr {$v/1000.0}]}] " "
}

proc eflab::template::check {ctx} {
    set fail [judge $ctx notes]
    if {[llength $fail]} {
        return [list FAIL "[llength $fail] template error(s): [join [lrange $fail 0 3] {; }]"]
    }
    list PASS "[join $notes {, }]; boundary, rails, wells and implant bands as the template"
}

eflab::grade::register template 10 eflab::template::check
