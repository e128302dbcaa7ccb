# eflab__inv_1, hand-placed: 3 sites (1.38 um) wide.
# Devices: the CoC bench's choice for the inverter (reports/coc-choice.tsv, row inv; EFLAB
# specification §5.6, §5.7): one finger of its n-type and one of its p-type, each at the width and
# the CoC length the bench chose.  Each length is also checked here against reports/coc.tsv
# (column l_coc_drawn_um, §5.1) for that type and width at the design supply (0.20 V) and the
# typical corner; a choice that disagrees with the table, a type the template cannot draw, or a
# choice of more than one finger is an error (this hand placement holds one finger of each).
# With the present tables: sky130_fd_pr__nfet_01v8_lvt W 0.44 L 0.44 and sky130_fd_pr__pfet_01v8
# W 0.60 L 0.15.  The n-channel device is lvt: the template's LVTN band (template/template.tcl,
# template/template.md) covers it.
# Every spacing and enclosure is drawn at or above the relaxed value of template/rules.tcl; each
# cut is its own 0.17 um contact square so that cut spacing is the relaxed one, not Magic's.
# Poly of a gate shorter than the relaxed poly width (the pfet): the project's reading of §3.3
# revision 2 (template/rules.tcl, template/template.md).  The gate's poly stays gate-wide for a
# neck of E = max(relaxed poly.4, relaxed poly.8) past the diffusion edge (at least the relaxed
# poly.4 spacing, so the step to wider poly keeps clear of the diffusion), then widens to the
# relaxed poly width, centred on the gate; its end cap (relaxed poly.8) is gate-wide.  Neck, cap
# and field poly width are read from the relaxed-rule table.
# Input pin A: its li1 pad holds the mcon square (ct.1) centred on the li1 grid point
# (0.23, 2.21), so that a router's mcon there needs no li1 of its own (template/template.md, Pins).
# Run:  EFLAB_OUTDIR=labs/inv magic -dnull -noconsole -rcfile $MAGICRC cells/draw/eflab__inv_1.tcl
# EFLAB_START=1 draws the lab's starting layout: template frame, diffusions and gates only; the
# student adds the contacts, the input pad, the li1 wiring and the A/Y pins.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $eflab_root template rules.tcl]
source [file join $eflab_root bench coc coclib.tcl]
source [file join $eflab_root template spec.tcl]
set start [expr {[info exists env(EFLAB_START)] && $env(EFLAB_START)}]

# The CoC length of TYPE at width W (um) at the design supply, typical corner (reports/coc.tsv).
proc coc_length {type w} {
    global eflab_root
    set vdd [::eflab::spec 4.1.design_supply_v]
    set t [::coc::read_table [file join $eflab_root reports coc.tsv]]
    set key [format "%s|%.4f|%.4f|%s" $type $w $vdd typical]
    if {![dict exists $t $key]} { error "reports/coc.tsv has no row $key" }
    set l [dict get $t $key l_coc_drawn_um]
    if {![::coc::is_number $l] || abs($l / 0.005 - round($l / 0.005)) > 1e-6} {
        error "CoC length '$l' of $type W $w is not on the 5 nm grid"
    }
    return [format %.3f $l]
}
proc relaxed {rule} { dict get [eflab::rules::get $rule] relaxed }

# The bench's choice for the inverter (reports/coc-choice.tsv).
set chf [file join $eflab_root reports coc-choice.tsv]
set ch {}
foreach r [::coc::read_rows $chf {gate n_type n_nf n_w_um n_l_um p_type p_nf p_w_um p_l_um}] {
    if {[dict get $r gate] eq "inv"} { set ch $r }
}
if {$ch eq ""} { error "$chf has no row for gate inv" }
# Magic device types of the template: the n-channel band is LVTN (template/template.tcl).
set magic_type {sky130_fd_pr__nfet_01v8_lvt nfetlvt sky130_fd_pr__pfet_01v8 pfet}
foreach s {n p} {
    set type [dict get $ch ${s}_type]
    if {![dict exists $magic_type $type]} { error "$chf: $type cannot be drawn in this cell (template: nfet_01v8_lvt in the LVTN band, pfet_01v8)" }
    if {[dict get $ch ${s}_nf] != 1} { error "$chf: [dict get $ch ${s}_nf] fingers of $type; this hand placement holds one" }
    set W$s [format %.3f [dict get $ch ${s}_w_um]]
    set L$s [coc_length $type [set W$s]]
    if {abs([dict get $ch ${s}_l_um] - [set L$s]) > 1e-6} {
        error "$chf: $type L [dict get $ch ${s}_l_um] differs from its CoC length [set L$s] in reports/coc.tsv"
    }
    set mt$s [dict get $magic_type $type]
}
set gl 0.485                            ;# nfet gate x: gl .. gl+Ln
set hc 0.695                            ;# pfet gate centre x: hl .. hr
set hl [format %.3f [expr {$hc - $Lp/2.0}]]
set W 1.38
set wpoly [relaxed poly.1a]             ;# field poly width
set cap   [relaxed poly.8]              ;# end cap past the diffusion
set neck  [expr {max([relaxed poly.4], [relaxed poly.8])}]  ;# gate-wide neck, = E
set cut   [relaxed licon.1]
begin_cell eflab__inv_1
template_frame $W
set gr [expr {$gl + $Ln}]
set hr [expr {$hl + $Lp}]
# field poly of the pfet's column: the gate's width where that is at least the relaxed poly width,
# else the relaxed width centred on the gate
set hwl [expr {$Lp >= $wpoly ? $hl : $hc - $wpoly/2.0}]
set hwr [expr {$Lp >= $wpoly ? $hr : $hc + $wpoly/2.0}]
# contact rows along a device of width w from y0: two cuts where two fit at the relaxed spacing
# and enclosure (licon.2, licon.5c; EFLAB specification §3.4), else one cut centred
proc cut_rows {y0 w} {
    set enc [relaxed licon.5c]; set sp [relaxed licon.2]; set c [relaxed licon.1]
    if {$w >= 2*$enc + 2*$c + $sp - 1e-9} {
        return [list [expr {$y0 + $enc}] [expr {$y0 + $w - $enc - $c}]]
    }
    return [list [format %.3f [expr {$y0 + ($w - $c)/2.0}]]]
}

# nfet: ndiff from y 1.10 (W Wn), the gate painted as the chosen type; contacts 0.075 from the
# gate, 0.06 inside the diffusion along x
set n0 1.10; set n1 [expr {$n0 + $Wn}]
# input pad (poly, polycont, li1) between the n-channel diffusion and the p-channel neck
set py0 2.195; set py1 2.565
rect ndiff [expr {$gl-0.305}] $n0 [expr {$gr+0.305}] $n1
rect poly $gl [expr {$n0-$cap}] $gr $py1
rect $mtn $gl $n0 $gr $n1
# pfet: pdiff from y 2.90 (W Wp); gate-wide neck below the diffusion and cap above it, field
# poly from the neck down to the input pad
set p0 2.90; set p1 [expr {$p0 + $Wp}]
rect pdiff [expr {$hl-0.305}] $p0 [expr {$hr+0.305}] $p1
rect poly $hl [expr {$p0-$neck}] $hr [expr {$p1+$cap}]
rect poly $hwl $py0 $hwr [expr {$p0-$neck}]
rect $mtp $hl $p0 $hr $p1

if {!$start} {
    set nrows [cut_rows $n0 $Wn]; set prows [cut_rows $p0 $Wp]
    foreach x [list [expr {$gl-0.245}] [expr {$gr+0.075}]] {
        foreach y $nrows { rect ndiffc $x $y [expr {$x+$cut}] [expr {$y+$cut}] }
    }
    foreach x [list [expr {$hl-0.245}] [expr {$hr+0.075}]] {
        foreach y $prows { rect pdiffc $x $y [expr {$x+$cut}] [expr {$y+$cut}] }
    }
    set li5 [relaxed li.5]
    set ntop [expr {[lindex $nrows end] + $cut + $li5}]; set nbot [expr {[lindex $nrows 0] - $li5}]
    set ptop [expr {[lindex $prows end] + $cut + $li5}]; set pbot [expr {[lindex $prows 0] - $li5}]
    # input: poly pad joining both gates, one polycont, li1 pad; npc widened to 0.12 around it.
    # The li1 pad holds the mcon square centred on the li1 grid point (0.23, 2.21) with 0.02 to
    # spare on its left and lower sides.
    rect poly 0.33 $py0 $gr $py1
    rect polycont 0.40 2.295 0.57 2.465
    rect locali 0.125 2.105 0.67 $py1
    set ::eflab_npc [list 0.28 2.175 0.69 2.585]
    # li1: nfet source to VGND, pfet source to VPWR, both drains to Y
    rect locali [expr {$gl-0.265}] -0.17 [expr {$gl-0.055}] $ntop
    rect locali [expr {$hl-0.265}] $pbot [expr {$hl-0.055}] [expr {$eflab::tpl::row_h+0.17}]
    rect locali [expr {$gr+0.055}] $nbot 1.235 $ptop
    rect locali [expr {$hr+0.055}] $pbot 1.235 $ptop
    pin A locali 0.125 2.105 0.67 $py1 1 input signal
    pin Y locali 1.065 2.04 1.235 2.72 2 output signal
}
rail_pins $W 3
end_cell eflab__inv_1 $env(EFLAB_OUTDIR)
