* Self-written case for bench/coc/wireload.tcl: two cells in a 2-stage loop.
* net n1: driver X2 Y (0.35 - 0.05 = 0.30 fF) + load X1 A (-0.05 + 0.5 = 0.45 fF) + 0.95 fF = 1.70 fF
* net n2: 0.30 + 0.45 + 1.15 = 1.90 fF
.subckt cell A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.44 l=0.15
C0 Y VGND 0.35f
C1 Y A -0.05f
C2 A VGND 0.5f
.ends
.subckt top VGND VPWR
X1 n1 n2 VGND VPWR cell
X2 n2 n1 VGND VPWR cell
C0 n1 VGND 0.95f
C1 n2
+ VGND 1.15f
.ends
