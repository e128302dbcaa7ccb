* DELIBERATE TEST INPUT (tests/test_choice.tcl): a copy of labs/inv/eflab__inv_1.spice with the pfet W 0.42 instead of the choice's 0.60.
* eflab__inv_1 -- schematic written by hand (EFLAB specification §1.2), not extracted.
* Y = !A.  Devices: the CoC bench's choice for the inverter (reports/coc-choice.tsv): one finger
* of each type at its chosen width and CoC length (reports/coc.tsv at 0.20 V, typical corner).
* Port order equals the layout's port indices (A 1, Y 2, VGND 3, VPWR 4, VNB 5, VPB 6).
.subckt eflab__inv_1 A Y VGND VPWR VNB VPB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.44
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends eflab__inv_1
