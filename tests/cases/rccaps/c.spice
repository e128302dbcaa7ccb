* Hand-written C-only netlist of a made-up cell rct (tests/test_rccaps.tcl): nets A, Y, G and the
* substrate node S; the form of Magic's ext2spice output with cthresh 0.
.subckt rct A Y G S
X0 Y A G S sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A Y 0.1f
C1 A S 0.3f
C2 Y S 0.2f
C3 G S 0.5f
C4 A G 0.05f
.ends
