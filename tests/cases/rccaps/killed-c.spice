* Hand-written C-only netlist of a made-up cell rck (tests/test_rccaps.tcl): m# is a
* diffusion-only node between two devices (no wire), coupled to A and G.
.subckt rck A G S
X0 m# A G S sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 G A m# S sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A G 0.05f
C1 m# A 0.02f
C2 m# G 0.01f
C3 A S 0.3f
C4 G S 0.5f
.ends
