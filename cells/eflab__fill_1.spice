* eflab__fill_1 -- schematic written by hand: no device, rails only.
.subckt eflab__fill_1 VGND VPWR VNB VPB
.ends eflab__fill_1
