* eflab__tap_1 -- schematic written by hand: no device; the p+ tap ties the p-substrate (VNB)
* to VGND and the n+ tap ties the n-well (VPB) to VPWR.
.subckt eflab__tap_1 VGND VPWR VNB VPB
.ends eflab__tap_1
