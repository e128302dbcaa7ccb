* EFLAB block ring29_inv at tt_025C_0v20, 0.20 V: extracted with C (block/sim.tcl)
.temp 25
.options gmin=1e-18 abstol=1e-17 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear
Vpwr vpwr 0 0.20
Vgnd vgnd 0 0
Xblk vgnd vpwr out ring29_inv
