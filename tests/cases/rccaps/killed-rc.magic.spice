* Hand-written RC netlist of rck in the form Magic 8.3.629's extresist and ext2spice write when
* extresist removes a node ("killnode", tests/test_rccaps.tcl): m# survives only as m.t0 and
* m.t1, which carry its coupling total (0.03 fF) to S, and its coupling capacitors are gone;
* A and G carry their coupling totals (0.07, 0.06 fF) to S as well as their coupling capacitor.
.subckt rck A G S
X0 m.t0 A G S sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 G A m.t1 S sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 m.t0 m.t1 10
C0 A G 0.05f
C1 A S 0.37f
C2 G S 0.56f
C3 m.t0 S 0.018f
C4 m.t1 S 0.012f
.ends
