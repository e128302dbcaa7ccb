* Hand-written RC netlist of rct in the form Magic 8.3.629's extresist and ext2spice write
* (tests/test_rccaps.tcl): each resist-extracted net keeps its substrate capacitance on its
* main node, gets its coupling total again spread over its resistor nodes (to S), and keeps its
* coupling capacitors.  A: coupling 0.15 fF spread 0.05/0.06/0.04; Y: 0.1 fF spread 0.03/0.07;
* G: 0.05 fF on G.t0.
.subckt rct A Y G S
X0 Y.t0 A.t0 G.t0 S sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 A A.n0 100
R1 A.n0 A.t0 50
R2 Y Y.t0 200
R3 G G.t0 30
C0 A Y 0.1f
C1 A G 0.05f
C2 A S 0.35f
C3 A.n0 S 0.06f
C4 A.t0 S 0.04f
C5 Y S 0.23f
C6 Y.t0 S 0.07f
C7 G S 0.5f
C8 G.t0 S 0.05f
.ends
