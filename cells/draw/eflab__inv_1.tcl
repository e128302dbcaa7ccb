# eflab__inv_1, hand-placed: 3 sites (1.38 um) wide.
# Devices: sky130_fd_pr__nfet_01v8 W = 0.84 at L = Ln, sky130_fd_pr__pfet_01v8 W = 0.44 at L = Lp,
# the CoC lengths of reports/coc.tsv (EFLAB specification §5.1) for those widths at 0.20 V, typical
# corner, within the drawable range (gate length at least the relaxed poly width, §3.3).
# Every spacing and enclosure is drawn at or above the relaxed value of template/rules.tcl; each
# cut is its own 0.17 um contact square so that cut spacing is the relaxed one, not Magic's.
# Run:  EFLAB_OUTDIR=labs/inv magic -dnull -noconsole -rcfile $MAGICRC cells/draw/eflab__inv_1.tcl
# EFLAB_START=1 draws the lab's starting layout: template frame, diffusions and gates only; the
# student adds the contacts, the input pad, the li1 wiring and the A/Y pins.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set start [expr {[info exists env(EFLAB_START)] && $env(EFLAB_START)}]
set Ln 0.415 ; set gl 0.485            ;# nfet gate x: gl .. gl+Ln
set Lp 0.170 ; set hl 0.610            ;# pfet gate x: hl .. hl+Lp
set W 1.38
begin_cell eflab__inv_1
template_frame $W
set gr [expr {$gl + $Ln}]
set hr [expr {$hl + $Lp}]

# nfet: ndiff y 1.10..1.94 (W 0.84); contacts 0.075 from the gate, 0.06 inside the diffusion
# along x and 0.08 along y (licon.5c)
set n0 1.10; set n1 1.94
rect ndiff [expr {$gl-0.305}] $n0 [expr {$gr+0.305}] $n1
rect poly $gl [expr {$n0-0.15}] $gr 2.565
# pfet: pdiff y 2.90..3.34 (W 0.44)
set p0 2.90; set p1 3.34
rect pdiff [expr {$hl-0.305}] $p0 [expr {$hr+0.305}] $p1
rect poly $hl 2.195 $hr [expr {$p1+0.15}]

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
