# eflab__inv_1, hand-placed: 3 sites (1.38 um) wide.  Devices: sky130_fd_pr__nfet_01v8
# W = 0.84 and sky130_fd_pr__pfet_01v8 W = 0.42, at the CoC lengths of reports/coc.tsv
# (EFLAB specification §5.1).  Run: EFLAB_OUTDIR=labs/inv magic ... cells/draw/eflab__inv_1.tcl
source [file join [file dirname [file normalize [info script]]] common.tcl]
set Ln [expr {[info exists env(EFLAB_LN)] ? $env(EFLAB_LN) : 0.30}]
set Lp [expr {[info exists env(EFLAB_LP)] ? $env(EFLAB_LP) : 0.15}]
set W 1.38
set xg 0.69          ;# gate centre
# EFLAB_START=1 draws the lab's starting layout: template frame, diffusions and gates only; the
# student adds the contacts, the input poly pad, the li1 wiring and the A/Y pins.
set start [expr {[info exists env(EFLAB_START)] && $env(EFLAB_START)}]
begin_cell eflab__inv_1
template_frame $W

# nfet: ndiff y 1.10..1.94 (W 0.84); contacts 0.17 wide, 0.075 from the gate, 0.06 inside diff
set n0 1.10; set n1 1.94
set gl [expr {$xg - $Ln/2.0}]; set gr [expr {$xg + $Ln/2.0}]
rect ndiff [expr {$gl-0.305}] $n0 [expr {$gr+0.305}] $n1
if {!$start} {
rect ndiffc [expr {$gl-0.245}] [expr {$n0+0.06}] [expr {$gl-0.075}] [expr {$n1-0.06}]
rect ndiffc [expr {$gr+0.075}] [expr {$n0+0.06}] [expr {$gr+0.245}] [expr {$n1-0.06}]
}
rect poly $gl [expr {$n0-0.15}] $gr 2.565

# pfet: pdiff y 2.90..3.32 (W 0.42)
set p0 2.90; set p1 3.32
set hl [expr {$xg - $Lp/2.0}]; set hr [expr {$xg + $Lp/2.0}]
rect pdiff [expr {$hl-0.305}] $p0 [expr {$hr+0.305}] $p1
if {!$start} {
rect pdiffc [expr {$hl-0.245}] [expr {$p0+0.06}] [expr {$hl-0.075}] [expr {$p1-0.06}]
rect pdiffc [expr {$hr+0.075}] [expr {$p0+0.06}] [expr {$hr+0.245}] [expr {$p1-0.06}]
}
rect poly $hl 2.195 $hr [expr {$p1+0.15}]

if {!$start} {
# input contact: poly pad left of the gate, polycont 0.17, li1 pad over it
rect poly 0.33 2.195 $gr 2.565
rect polycont 0.40 2.295 0.57 2.465
rect locali 0.14 2.195 0.67 2.565

# li1: nfet source to VGND, pfet source to VPWR, both drains to Y
set sx [expr {$gl-0.265}]
rect locali $sx -0.17 [expr {$gl-0.055}] [expr {$n1+0.04}]
set tx [expr {$hl-0.265}]
rect locali $tx [expr {$p0-0.04}] [expr {$hl-0.055}] [expr {$eflab::tpl::row_h+0.17}]
set dx [expr {$gr+0.055}]
rect locali $dx [expr {$n0-0.04}] 1.235 [expr {$p1+0.04}]
rect locali [expr {$hr+0.055}] [expr {$p0-0.04}] 1.235 [expr {$p1+0.04}]

pin A locali 0.14 2.195 0.67 2.565 1 input signal
pin Y locali 1.065 2.04 1.235 2.72 2 output signal
}
rail_pins $W 3
end_cell eflab__inv_1 $env(EFLAB_OUTDIR)
