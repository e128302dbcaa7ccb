* Self-written test input: an extracted-style netlist of an inverter (ext2spice form), devices at
* the CoC lengths of EFLAB specification revision 2 (pfet at its type's minimum L, 0.15).

.subckt eflab__inv_1 A Y VGND VPWR VNB VPB
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1342 pd=1.49 as=0.1342 ps=1.49 w=0.44 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2562 pd=2.29 as=0.2562 ps=2.29 w=0.84
+ l=0.415
.ends
