* EFLAB test input (tests/test_char.tcl): the stuck "eflab__inv_1" of stuck_inv.spice without its input port A
* on the .subckt line (as an unfinished layout without the pin label extracts): refused before any run.
.subckt eflab__inv_1 Y VGND VPWR VNB VPB
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1342 pd=1.49 as=0.1342 ps=1.49 w=0.44 l=0.17
X1 Y VGND VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2562 pd=2.29 as=0.2562 ps=2.29 w=0.84 l=0.415
C0 Y VGND 0.2f
.ends
