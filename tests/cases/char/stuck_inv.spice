* EFLAB test input (tests/test_char.tcl): an "eflab__inv_1" whose n-channel gate is tied to VGND,
* so Y never falls: every measure of a falling output must fail.
.subckt eflab__inv_1 A Y VGND VPWR VNB VPB
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1342 pd=1.49 as=0.1342 ps=1.49 w=0.44 l=0.17
X1 Y VGND VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2562 pd=2.29 as=0.2562 ps=2.29 w=0.84 l=0.415
C0 Y VGND 0.2f
.ends
