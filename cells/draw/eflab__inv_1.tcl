# eflab__inv_1, hand-placed: 3 sites (1.38 um) wide.
# Devices: sky130_fd_pr__nfet_01v8 W = 0.84 at L = Ln, sky130_fd_pr__pfet_01v8 W = 0.44 at L = Lp,
# the CoC lengths of reports/coc.tsv (column l_coc_drawn_um, EFLAB specification §5.1) for those
# widths at the design supply (0.20 V) and the typical corner, read from the table here.  Under
# §3.3 revision 2 gate length is not a drawing width: the kit's DRC alone bounds it (Lp = 0.150,
# the pfet_01v8 minimum, with the present table).
# Every spacing and enclosure is drawn at or above the relaxed value of template/rules.tcl; each
# cut is its own 0.17 um contact square so that cut spacing is the relaxed one, not Magic's.
# Poly of a gate shorter than the relaxed poly width (the pfet): the project's reading of §3.3
# revision 2 (template/rules.tcl, template/template.md).  The gate's poly stays gate-wide for a
# neck of E = max(relaxed poly.4, relaxed poly.8) past the diffusion edge (at least the relaxed
# poly.4 spacing, so the step to wider poly keeps clear of the diffusion), then widens to the
# relaxed poly width, centred on the gate; its end cap (relaxed poly.8) is gate-wide.  Neck, cap
# and field poly width are read from the relaxed-rule table.
# Run:  EFLAB_OUTDIR=labs/inv magic -dnull -noconsole -rcfile $MAGICRC cells/draw/eflab__inv_1.tcl
# EFLAB_START=1 draws the lab's starting layout: template frame, diffusions and gates only; the
# student adds the contacts, the input pad, the li1 wiring and the A/Y pins.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $eflab_root template rules.tcl]
source [file join $eflab_root bench coc coclib.tcl]
set start [expr {[info exists env(EFLAB_START)] && $env(EFLAB_START)}]

# The CoC length of TYPE at width W (um) at the design supply, typical corner (reports/coc.tsv).
proc coc_length {type w} {
    global eflab_root
    set spec [file join $eflab_root .. shared spec eflab-spec.tcl]
    if {![file exists $spec]} { error "missing the specification's values $spec" }
    namespace eval ::eflab_spec {}
    uplevel #0 [list source $spec]
    set vdd [dict get $::eflab_spec::values 4.1.design_supply_v]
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

set Wn 0.84 ; set Wp 0.44
set Ln [coc_length sky130_fd_pr__nfet_01v8 $Wn]
set Lp [coc_length sky130_fd_pr__pfet_01v8 $Wp]
set gl 0.485                            ;# nfet gate x: gl .. gl+Ln
set hc 0.695                            ;# pfet gate centre x: hl .. hr
set hl [format %.3f [expr {$hc - $Lp/2.0}]]
set W 1.38
set wpoly [relaxed poly.1a]             ;# field poly width
set cap   [relaxed poly.8]              ;# end cap past the diffusion
set neck  [expr {max([relaxed poly.4], [relaxed poly.8])}]  ;# gate-wide neck, = E
begin_cell eflab__inv_1
template_frame $W
set gr [expr {$gl + $Ln}]
set hr [expr {$hl + $Lp}]
# field poly of the pfet's column: the gate's width where that is at least the relaxed poly width,
# else the relaxed width centred on the gate
set hwl [expr {$Lp >= $wpoly ? $hl : $hc - $wpoly/2.0}]
set hwr [expr {$Lp >= $wpoly ? $hr : $hc + $wpoly/2.0}]

# nfet: ndiff y 1.10..1.94 (W 0.84); contacts 0.075 from the gate, 0.06 inside the diffusion
# along x and 0.08 along y (licon.5c)
set n0 1.10; set n1 [expr {$n0 + $Wn}]
rect ndiff [expr {$gl-0.305}] $n0 [expr {$gr+0.305}] $n1
rect poly $gl [expr {$n0-$cap}] $gr 2.565
# pfet: pdiff y 2.90..3.34 (W 0.44); gate-wide neck below the diffusion and cap above it, field
# poly from the neck down to the input pad
set p0 2.90; set p1 [expr {$p0 + $Wp}]
rect pdiff [expr {$hl-0.305}] $p0 [expr {$hr+0.305}] $p1
rect poly $hl [expr {$p0-$neck}] $hr [expr {$p1+$cap}]
rect poly $hwl 2.195 $hwr [expr {$p0-$neck}]

if {!$start} {
    foreach x [list [expr {$gl-0.245}] [expr {$gr+0.075}]] {
        rect ndiffc $x 1.18 [expr {$x+0.17}] 1.35
        rect ndiffc $x 1.69 [expr {$x+0.17}] 1.86
    }
    foreach x [list [expr {$hl-0.245}] [expr {$hr+0.075}]] {
        rect pdiffc $x 3.035 [expr {$x+0.17}] 3.205
    }
    # input: poly pad joining both gates, one polycont, li1 pad; npc widened to 0.12 around it
    rect poly 0.33 2.195 $gr 2.565
    rect polycont 0.40 2.295 0.57 2.465
    rect locali 0.14 2.195 0.67 2.565
    set ::eflab_npc [list 0.28 2.175 0.69 2.585]
    # li1: nfet source to VGND, pfet source to VPWR, both drains to Y
    rect locali [expr {$gl-0.265}] -0.17 [expr {$gl-0.055}] [expr {$n1+0.04}]
    rect locali [expr {$hl-0.265}] [expr {$p0-0.04}] [expr {$hl-0.055}] [expr {$eflab::tpl::row_h+0.17}]
    rect locali [expr {$gr+0.055}] [expr {$n0-0.04}] 1.235 [expr {$p1+0.04}]
    rect locali [expr {$hr+0.055}] [expr {$p0-0.04}] 1.235 [expr {$p1+0.04}]
    pin A locali 0.14 2.195 0.67 2.565 1 input signal
    pin Y locali 1.065 2.04 1.235 2.72 2 output signal
}
rail_pins $W 3
end_cell eflab__inv_1 $env(EFLAB_OUTDIR)
