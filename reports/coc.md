# CoC bench: channel lengths, stacks, widths, device pairs and the transient check

EFLAB specification, §5.1-§5.7; method of the "Sub-threshold channel-length optimisation thesis
(Current-over-Capacitance method)", §5.1 and §5.2. Every table below was written by one run of
`make coc` (bench/coc/coc.tcl, stack.tcl, ring.tcl, then report.tcl; `make coc-update` copies it
here) at commit 5025e61, on vm (8 cores), one thread per ngspice run (`make coc`
runs at most COC_JOBS = 2 sessions at once). The CI run re-makes every table and tests/test_coc.tcl
compares it with this one.

## Method

- Model library: the kit's combined library (§2.3), `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`
  with the corner's section; corners of §4.2 (typical tt 25 C, slow ss -40 C, fast ff 125 C).
- Options: `gmin=1e-18 abstol=1e-17 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear rshunt=1e17` and `.options klu`;
  rshunt adds 1e-17 S from every node to ground: without it the op of the pfet_01v8 series
  stacks at the slow corner failed and fell back to ngspice's transient op at 335 of 371 L
  values. A single-device run whose error stream shows a fall-back, a failed stepping or any error
  is refused. In the stack bench the fall-back still happened at the slow corner (the number is in
  the run-time table below); every series point passes a KCL check at its middle node (top current
  = bottom current + the node's junction currents, within 0.1 % + 2 x abstol), and a point that
  fails it (an unsettled fall-back solution) is solved again with a source on the middle node,
  swept from 0 to VDD and set to the zero crossing of its current (coc::repair_deck).
  §4.4: the currents of every point within 2 % of a sweep's best CoC are at least 100 x abstol, and
  every point below the band whose current is under 100 x abstol stays below it with abstol added
  to its current (checked per sweep).
- Bias (§5.1): a) |Vgs| = VDD/2, |Vds| = VDD; b) |Vgs| = VDD, |Vds| = VDD/2; source and bulk at
  the rail, PMOS mirrored. I = |id|, Cgg = cgg + cgso + cgdo + cgbo (BSIM4's cgg leaves out the
  overlaps; an AC run checks the sum, below), Cdb = capbd with AD = AS = W x 0.305 um and
  PD = PS = 2 (W + 0.305 um); each averaged over a and b; CoC = I / (Cgg + Cdb).
- AC check of the Cgg sum: on 16 devices (each type at W 0.420 um, at its minimum L
  and at 2.0 um, both bias points, 0.20 V typical) the AC gate capacitance -Im(I_g)/(2 pi f) at
  1 MHz equals cgg + cgso + cgdo + cgbo within 8.2e-05 (limit 1e-3, relative).
- L from the type's minimum (§2.2; 0.35 um for pfet_01v8_lvt) to 2.0 um on the 5 nm grid.
  L_coc = argmax CoC, L_imax = argmax I (the shorter L on a tie); band = the run of L around
  L_coc with CoC >= 0.98 x best.
- One ngspice session per corner holds one instance pair per (type, W) at L = {lsw}; a control
  loop sets lsw to each L (`alterparam`, `reset`), runs one `op` per supply and prints the
  op-point parameters with `show`. (One instance per L and W in a single netlist, as the spine
  bench did, took about 0.8 MB and superlinear time per instance to expand.)
- Widths: 0.420, 0.440, 0.600, 0.840, 1.000, 1.260, 1.500, 2.000 um; plus the kit's
  minimum W 0.420 um, the drawable minimum 0.440 um (relaxed
  difftap.2, §3.3) and each W in the cells' schematics.

Run times (ngspice wall time of each session, s):

| session | seconds | instances | L values | op runs | series middle nodes |
|---|---|---|---|---|---|
| single, typical | 327.2 | 64 | 371 | 1113 | - |
| single, slow | 139.4 | 64 | 371 | 371 | - |
| single, fast | 119.8 | 64 | 371 | 371 | - |
| single, ac | 7.1 | 16 | 2 | 1 | - |
| stacks, typical | 117.5 | 24 | - | - | 0 fall-backs, 0 points solved again |
| stacks, slow | 94.3 | 24 | - | - | 17 fall-backs, 17 points solved again |

## Single devices (§5.1, §5.2)

| type | w_um | vdd_v | corner | l_coc_um | l_imax_um | band_lo_um | band_hi_um | coc_best_A_per_F | i_at_lcoc_A | seconds |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.420 | 0.20 | typical | 0.290 | 0.310 | 0.270 | 0.315 | 8692.59 | 6.67251e-12 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 0.420 | 0.40 | typical | 0.260 | 0.275 | 0.250 | 0.280 | 1.47815e+06 | 1.12688e-09 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 0.420 | 0.60 | typical | 0.250 | 0.255 | 0.240 | 0.260 | 1.52326e+08 | 1.25238e-07 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 0.440 | 0.20 | typical | 0.285 | 0.305 | 0.265 | 0.310 | 8263.23 | 6.56868e-12 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 0.440 | 0.40 | typical | 0.255 | 0.275 | 0.250 | 0.275 | 1.45563e+06 | 1.14769e-09 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 0.440 | 0.60 | typical | 0.250 | 0.255 | 0.240 | 0.260 | 1.51516e+08 | 1.30008e-07 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 0.600 | 0.20 | typical | 0.305 | 0.330 | 0.285 | 0.335 | 5106.02 | 5.55398e-12 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 0.600 | 0.40 | typical | 0.280 | 0.300 | 0.260 | 0.305 | 1.02804e+06 | 1.12048e-09 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 0.600 | 0.60 | typical | 0.225 | 0.280 | 0.210 | 0.245 | 1.18399e+08 | 1.29491e-07 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 0.840 | 0.20 | typical | 0.415 | 0.460 | 0.380 | 0.460 | 3436.43 | 5.89553e-12 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 0.840 | 0.40 | typical | 0.355 | 0.775 | 0.330 | 0.390 | 640608 | 1.08273e-09 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 0.840 | 0.60 | typical | 0.180 | 0.350 | 0.175 | 0.195 | 7.30383e+07 | 1.00002e-07 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 1.000 | 0.20 | typical | 0.455 | 0.500 | 0.415 | 0.500 | 3191.04 | 6.77641e-12 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 1.000 | 0.40 | typical | 0.385 | 0.755 | 0.355 | 0.420 | 569002 | 1.18894e-09 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 1.000 | 0.60 | typical | 0.335 | 0.775 | 0.310 | 0.365 | 6.35325e+07 | 1.40296e-07 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 1.260 | 0.20 | typical | 0.435 | 0.485 | 0.395 | 0.480 | 3066.87 | 8.05665e-12 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 1.260 | 0.40 | typical | 0.380 | 0.765 | 0.350 | 0.420 | 564543 | 1.47408e-09 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 1.260 | 0.60 | typical | 0.150 | 0.780 | 0.150 | 0.160 | 7.02659e+07 | 1.33902e-07 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 1.500 | 0.20 | typical | 0.420 | 0.475 | 0.380 | 0.470 | 3005.15 | 9.26324e-12 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 1.500 | 0.40 | typical | 0.380 | 0.765 | 0.345 | 0.420 | 561720 | 1.74295e-09 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 1.500 | 0.60 | typical | 0.150 | 0.780 | 0.150 | 0.150 | 7.62414e+07 | 1.73165e-07 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 2.000 | 0.20 | typical | 0.400 | 0.455 | 0.360 | 0.445 | 2945.44 | 1.18585e-11 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 2.000 | 0.40 | typical | 0.150 | 0.770 | 0.150 | 0.150 | 557912 | 1.64034e-09 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 2.000 | 0.60 | typical | 0.150 | 0.770 | 0.150 | 0.150 | 8.4159e+07 | 2.55236e-07 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 0.420 | 0.20 | typical | 0.440 | 0.625 | 0.385 | 0.505 | 39641 | 3.18867e-11 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 0.420 | 0.40 | typical | 0.425 | 0.620 | 0.380 | 0.485 | 1.05558e+07 | 9.48806e-09 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 0.420 | 0.60 | typical | 0.305 | 0.400 | 0.275 | 0.340 | 7.20811e+08 | 5.9635e-07 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 0.440 | 0.20 | typical | 0.440 | 0.615 | 0.385 | 0.505 | 38413.4 | 3.24322e-11 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 0.440 | 0.40 | typical | 0.425 | 0.625 | 0.380 | 0.485 | 1.00302e+07 | 9.45591e-09 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 0.440 | 0.60 | typical | 0.310 | 0.405 | 0.280 | 0.345 | 6.97605e+08 | 6.1219e-07 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 0.600 | 0.20 | typical | 0.445 | 0.550 | 0.395 | 0.505 | 32732.4 | 3.83077e-11 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 0.600 | 0.40 | typical | 0.425 | 0.660 | 0.380 | 0.480 | 7.64465e+06 | 9.90455e-09 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 0.600 | 0.60 | typical | 0.325 | 0.415 | 0.295 | 0.360 | 5.83548e+08 | 7.29568e-07 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 0.840 | 0.20 | typical | 0.450 | 0.500 | 0.400 | 0.505 | 29255.5 | 4.86107e-11 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 0.840 | 0.40 | typical | 0.425 | 0.685 | 0.380 | 0.480 | 6.24617e+06 | 1.14093e-08 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 0.840 | 0.60 | typical | 0.330 | 0.420 | 0.300 | 0.370 | 5.04404e+08 | 9.0195e-07 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 1.000 | 0.20 | typical | 0.450 | 0.500 | 0.400 | 0.505 | 28050.3 | 5.56829e-11 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 1.000 | 0.40 | typical | 0.425 | 1.370 | 0.380 | 0.475 | 5.77754e+06 | 1.26009e-08 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 1.000 | 0.60 | typical | 0.335 | 0.425 | 0.305 | 0.370 | 4.74947e+08 | 1.02518e-06 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 1.260 | 0.20 | typical | 0.435 | 0.500 | 0.390 | 0.490 | 29907.5 | 7.41067e-11 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 1.260 | 0.40 | typical | 0.405 | 1.305 | 0.365 | 0.455 | 6.06445e+06 | 1.63911e-08 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 1.260 | 0.60 | typical | 0.325 | 0.410 | 0.300 | 0.360 | 5.05289e+08 | 1.36356e-06 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 1.500 | 0.20 | typical | 0.430 | 0.500 | 0.385 | 0.480 | 31123.9 | 9.16749e-11 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 1.500 | 0.40 | typical | 0.395 | 1.265 | 0.355 | 0.440 | 6.25745e+06 | 1.99799e-08 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 1.500 | 0.60 | typical | 0.325 | 0.400 | 0.295 | 0.355 | 5.24636e+08 | 1.69596e-06 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 2.000 | 0.20 | typical | 0.420 | 0.500 | 0.375 | 0.470 | 32811.2 | 1.28136e-10 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 2.000 | 0.40 | typical | 0.385 | 1.210 | 0.350 | 0.425 | 6.52991e+06 | 2.76274e-08 | 327.2 |
| sky130_fd_pr__nfet_01v8_lvt | 2.000 | 0.60 | typical | 0.315 | 0.390 | 0.290 | 0.350 | 5.5082e+08 | 2.34864e-06 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 0.420 | 0.20 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 157003 | 8.35193e-11 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 0.420 | 0.40 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 3.77993e+06 | 1.98976e-09 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 0.420 | 0.60 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 6.30157e+07 | 3.45494e-08 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 0.440 | 0.20 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 164159 | 9.15734e-11 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 0.440 | 0.40 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 3.87464e+06 | 2.14195e-09 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 0.440 | 0.60 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 6.5344e+07 | 3.76803e-08 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 0.600 | 0.20 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 164975 | 1.25722e-10 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 0.600 | 0.40 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 3.84189e+06 | 2.91415e-09 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 0.600 | 0.60 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 6.96712e+07 | 5.53797e-08 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 0.840 | 0.20 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 122658 | 1.30522e-10 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 0.840 | 0.40 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 3.17741e+06 | 3.36083e-09 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 0.840 | 0.60 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 6.08308e+07 | 6.73587e-08 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 1.000 | 0.20 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 100829 | 1.27516e-10 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 1.000 | 0.40 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 2.78797e+06 | 3.49994e-09 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 1.000 | 0.60 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 5.43944e+07 | 7.13915e-08 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 1.260 | 0.20 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 83389.4 | 1.30814e-10 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 1.260 | 0.40 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 2.44871e+06 | 3.80302e-09 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 1.260 | 0.60 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 4.73405e+07 | 7.6736e-08 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 1.500 | 0.20 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 73117 | 1.35222e-10 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 1.500 | 0.40 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 2.23958e+06 | 4.09346e-09 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 1.500 | 0.60 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 4.31157e+07 | 8.21393e-08 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 2.000 | 0.20 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 60955.7 | 1.48377e-10 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 2.000 | 0.40 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 1.98105e+06 | 4.7548e-09 | 327.2 |
| sky130_fd_pr__pfet_01v8 | 2.000 | 0.60 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 3.80049e+07 | 9.4888e-08 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 0.420 | 0.20 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 2.37225e+07 | 1.48875e-08 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 0.420 | 0.40 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 3.50112e+08 | 2.67975e-07 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 0.420 | 0.60 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 1.37499e+09 | 1.28006e-06 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 0.440 | 0.20 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 2.22047e+07 | 1.44573e-08 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 0.440 | 0.40 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 3.46301e+08 | 2.72698e-07 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 0.440 | 0.60 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 1.39028e+09 | 1.33659e-06 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 0.600 | 0.20 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 1.63271e+07 | 1.39106e-08 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 0.600 | 0.40 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 3.2257e+08 | 3.19943e-07 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 0.600 | 0.60 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 1.44366e+09 | 1.77284e-06 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 0.840 | 0.20 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 1.58333e+07 | 1.85479e-08 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 0.840 | 0.40 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 3.18722e+08 | 4.36082e-07 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 0.840 | 0.60 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 1.43479e+09 | 2.43457e-06 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 1.000 | 0.20 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 1.55363e+07 | 2.15119e-08 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 1.000 | 0.40 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 3.15183e+08 | 5.10597e-07 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 1.000 | 0.60 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 1.42282e+09 | 2.86138e-06 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 1.260 | 0.20 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 1.49272e+07 | 2.59877e-08 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 1.260 | 0.40 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 3.06043e+08 | 6.22205e-07 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 1.260 | 0.60 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 1.4062e+09 | 3.54673e-06 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 1.500 | 0.20 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 1.44997e+07 | 3.0012e-08 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 1.500 | 0.40 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 3.00229e+08 | 7.24815e-07 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 1.500 | 0.60 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 1.39709e+09 | 4.18142e-06 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 2.000 | 0.20 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 1.39119e+07 | 3.83248e-08 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 2.000 | 0.40 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 2.92467e+08 | 9.38187e-07 | 327.2 |
| sky130_fd_pr__pfet_01v8_lvt | 2.000 | 0.60 | typical | 0.350 | 0.350 | 0.350 | 0.350 | 1.38686e+09 | 5.5085e-06 | 327.2 |
| sky130_fd_pr__nfet_01v8 | 0.420 | 0.20 | slow | 0.360 | 1.000 | 0.330 | 0.400 | 33.6644 | 2.88161e-14 | 139.4 |
| sky130_fd_pr__nfet_01v8 | 0.440 | 0.20 | slow | 0.350 | 1.000 | 0.320 | 0.385 | 31.8766 | 2.80597e-14 | 139.4 |
| sky130_fd_pr__nfet_01v8 | 0.600 | 0.20 | slow | 0.310 | 1.130 | 0.285 | 0.340 | 23.3531 | 2.59035e-14 | 139.4 |
| sky130_fd_pr__nfet_01v8 | 0.840 | 0.20 | slow | 0.460 | 0.500 | 0.420 | 0.500 | 18.7341 | 3.37003e-14 | 139.4 |
| sky130_fd_pr__nfet_01v8 | 1.000 | 0.20 | slow | 0.500 | 0.500 | 0.460 | 0.500 | 19.296 | 4.28358e-14 | 139.4 |
| sky130_fd_pr__nfet_01v8 | 1.260 | 0.20 | slow | 0.495 | 0.500 | 0.445 | 0.500 | 18.2523 | 5.09295e-14 | 139.4 |
| sky130_fd_pr__nfet_01v8 | 1.500 | 0.20 | slow | 0.470 | 0.500 | 0.425 | 0.500 | 17.4751 | 5.69448e-14 | 139.4 |
| sky130_fd_pr__nfet_01v8 | 2.000 | 0.20 | slow | 0.430 | 0.570 | 0.390 | 0.485 | 16.7842 | 7.05047e-14 | 139.4 |
| sky130_fd_pr__nfet_01v8_lvt | 0.420 | 0.20 | slow | 0.675 | 0.995 | 0.590 | 0.785 | 229.148 | 2.15267e-13 | 139.4 |
| sky130_fd_pr__nfet_01v8_lvt | 0.440 | 0.20 | slow | 0.665 | 0.980 | 0.580 | 0.770 | 222.972 | 2.18214e-13 | 139.4 |
| sky130_fd_pr__nfet_01v8_lvt | 0.600 | 0.20 | slow | 0.570 | 0.875 | 0.490 | 0.665 | 203.462 | 2.54205e-13 | 139.4 |
| sky130_fd_pr__nfet_01v8_lvt | 0.840 | 0.20 | slow | 0.500 | 0.785 | 0.480 | 0.545 | 203.892 | 3.37512e-13 | 139.4 |
| sky130_fd_pr__nfet_01v8_lvt | 1.000 | 0.20 | slow | 0.500 | 0.745 | 0.480 | 0.520 | 205.42 | 4.05929e-13 | 139.4 |
| sky130_fd_pr__nfet_01v8_lvt | 1.260 | 0.20 | slow | 0.500 | 0.720 | 0.475 | 0.515 | 235.251 | 5.86682e-13 | 139.4 |
| sky130_fd_pr__nfet_01v8_lvt | 1.500 | 0.20 | slow | 0.500 | 0.710 | 0.470 | 0.510 | 260.947 | 7.75385e-13 | 139.4 |
| sky130_fd_pr__nfet_01v8_lvt | 2.000 | 0.20 | slow | 0.500 | 0.680 | 0.465 | 0.505 | 298.701 | 1.18493e-12 | 139.4 |
| sky130_fd_pr__pfet_01v8 | 0.420 | 0.20 | slow | 0.150 | 0.150 | 0.150 | 0.150 | 57.7264 | 3.07757e-14 | 139.4 |
| sky130_fd_pr__pfet_01v8 | 0.440 | 0.20 | slow | 0.150 | 0.150 | 0.150 | 0.150 | 69.7716 | 3.90656e-14 | 139.4 |
| sky130_fd_pr__pfet_01v8 | 0.600 | 0.20 | slow | 0.150 | 0.150 | 0.150 | 0.150 | 106.854 | 8.23141e-14 | 139.4 |
| sky130_fd_pr__pfet_01v8 | 0.840 | 0.20 | slow | 0.150 | 0.150 | 0.150 | 0.150 | 56.9092 | 6.06849e-14 | 139.4 |
| sky130_fd_pr__pfet_01v8 | 1.000 | 0.20 | slow | 0.150 | 0.150 | 0.150 | 0.150 | 38.003 | 4.80308e-14 | 139.4 |
| sky130_fd_pr__pfet_01v8 | 1.260 | 0.20 | slow | 0.150 | 0.150 | 0.150 | 0.150 | 24.4251 | 3.84341e-14 | 139.4 |
| sky130_fd_pr__pfet_01v8 | 1.500 | 0.20 | slow | 0.150 | 0.150 | 0.150 | 0.150 | 18.4456 | 3.42604e-14 | 139.4 |
| sky130_fd_pr__pfet_01v8 | 2.000 | 0.20 | slow | 0.150 | 0.150 | 0.150 | 0.150 | 12.6684 | 3.10231e-14 | 139.4 |
| sky130_fd_pr__pfet_01v8_lvt | 0.420 | 0.20 | slow | 0.350 | 0.350 | 0.350 | 0.350 | 19342.2 | 1.18976e-11 | 139.4 |
| sky130_fd_pr__pfet_01v8_lvt | 0.440 | 0.20 | slow | 0.350 | 0.350 | 0.350 | 0.350 | 16422.6 | 1.05568e-11 | 139.4 |
| sky130_fd_pr__pfet_01v8_lvt | 0.600 | 0.20 | slow | 0.350 | 0.350 | 0.350 | 0.350 | 6733.17 | 5.81981e-12 | 139.4 |
| sky130_fd_pr__pfet_01v8_lvt | 0.840 | 0.20 | slow | 0.350 | 0.350 | 0.350 | 0.350 | 9500.72 | 1.12522e-11 | 139.4 |
| sky130_fd_pr__pfet_01v8_lvt | 1.000 | 0.20 | slow | 0.350 | 0.350 | 0.350 | 0.350 | 10767.6 | 1.50506e-11 | 139.4 |
| sky130_fd_pr__pfet_01v8_lvt | 1.260 | 0.20 | slow | 0.350 | 0.350 | 0.350 | 0.350 | 13161.3 | 2.3008e-11 | 139.4 |
| sky130_fd_pr__pfet_01v8_lvt | 1.500 | 0.20 | slow | 0.350 | 0.350 | 0.350 | 0.350 | 14911.4 | 3.09007e-11 | 139.4 |
| sky130_fd_pr__pfet_01v8_lvt | 2.000 | 0.20 | slow | 0.350 | 0.350 | 0.350 | 0.350 | 17373.7 | 4.77357e-11 | 139.4 |
| sky130_fd_pr__nfet_01v8 | 0.420 | 0.20 | fast | 0.255 | 0.260 | 0.255 | 0.265 | 1.03762e+06 | 7.72647e-10 | 119.8 |
| sky130_fd_pr__nfet_01v8 | 0.440 | 0.20 | fast | 0.255 | 0.260 | 0.255 | 0.265 | 969723 | 7.52589e-10 | 119.8 |
| sky130_fd_pr__nfet_01v8 | 0.600 | 0.20 | fast | 0.290 | 0.315 | 0.270 | 0.315 | 487633 | 5.35965e-10 | 119.8 |
| sky130_fd_pr__nfet_01v8 | 0.840 | 0.20 | fast | 0.150 | 0.405 | 0.150 | 0.150 | 306468 | 3.78099e-10 | 119.8 |
| sky130_fd_pr__nfet_01v8 | 1.000 | 0.20 | fast | 0.150 | 0.440 | 0.150 | 0.150 | 314297 | 4.60243e-10 | 119.8 |
| sky130_fd_pr__nfet_01v8 | 1.260 | 0.20 | fast | 0.150 | 0.150 | 0.150 | 0.150 | 382034 | 7.04444e-10 | 119.8 |
| sky130_fd_pr__nfet_01v8 | 1.500 | 0.20 | fast | 0.150 | 0.150 | 0.150 | 0.150 | 418490 | 9.1812e-10 | 119.8 |
| sky130_fd_pr__nfet_01v8 | 2.000 | 0.20 | fast | 0.150 | 0.150 | 0.150 | 0.150 | 470288 | 1.37483e-09 | 119.8 |
| sky130_fd_pr__nfet_01v8_lvt | 0.420 | 0.20 | fast | 0.150 | 0.405 | 0.150 | 0.150 | 4.1795e+06 | 2.38751e-09 | 119.8 |
| sky130_fd_pr__nfet_01v8_lvt | 0.440 | 0.20 | fast | 0.150 | 0.410 | 0.150 | 0.150 | 4.13239e+06 | 2.47239e-09 | 119.8 |
| sky130_fd_pr__nfet_01v8_lvt | 0.600 | 0.20 | fast | 0.150 | 0.150 | 0.150 | 0.150 | 3.67358e+06 | 2.99263e-09 | 119.8 |
| sky130_fd_pr__nfet_01v8_lvt | 0.840 | 0.20 | fast | 0.150 | 0.150 | 0.150 | 0.150 | 3.19655e+06 | 3.64132e-09 | 119.8 |
| sky130_fd_pr__nfet_01v8_lvt | 1.000 | 0.20 | fast | 0.150 | 0.150 | 0.150 | 0.150 | 2.99923e+06 | 4.06547e-09 | 119.8 |
| sky130_fd_pr__nfet_01v8_lvt | 1.260 | 0.20 | fast | 0.150 | 0.150 | 0.150 | 0.150 | 3.6632e+06 | 6.3732e-09 | 119.8 |
| sky130_fd_pr__nfet_01v8_lvt | 1.500 | 0.20 | fast | 0.150 | 0.150 | 0.150 | 0.150 | 3.96523e+06 | 8.29189e-09 | 119.8 |
| sky130_fd_pr__nfet_01v8_lvt | 2.000 | 0.20 | fast | 0.150 | 0.150 | 0.150 | 0.150 | 4.33512e+06 | 1.22449e-08 | 119.8 |
| sky130_fd_pr__pfet_01v8 | 0.420 | 0.20 | fast | 0.150 | 0.150 | 0.150 | 0.150 | 3.71831e+07 | 2.14858e-08 | 119.8 |
| sky130_fd_pr__pfet_01v8 | 0.440 | 0.20 | fast | 0.150 | 0.150 | 0.150 | 0.150 | 3.74737e+07 | 2.26976e-08 | 119.8 |
| sky130_fd_pr__pfet_01v8 | 0.600 | 0.20 | fast | 0.150 | 0.150 | 0.150 | 0.150 | 3.71489e+07 | 3.08162e-08 | 119.8 |
| sky130_fd_pr__pfet_01v8 | 0.840 | 0.20 | fast | 0.150 | 0.150 | 0.150 | 0.150 | 3.3133e+07 | 3.84642e-08 | 119.8 |
| sky130_fd_pr__pfet_01v8 | 1.000 | 0.20 | fast | 0.150 | 0.150 | 0.150 | 0.150 | 3.05288e+07 | 4.21039e-08 | 119.8 |
| sky130_fd_pr__pfet_01v8 | 1.260 | 0.20 | fast | 0.150 | 0.150 | 0.150 | 0.150 | 2.80249e+07 | 4.76593e-08 | 119.8 |
| sky130_fd_pr__pfet_01v8 | 1.500 | 0.20 | fast | 0.150 | 0.150 | 0.150 | 0.150 | 2.63387e+07 | 5.27046e-08 | 119.8 |
| sky130_fd_pr__pfet_01v8 | 2.000 | 0.20 | fast | 0.150 | 0.150 | 0.150 | 0.150 | 2.41829e+07 | 6.35131e-08 | 119.8 |
| sky130_fd_pr__pfet_01v8_lvt | 0.420 | 0.20 | fast | 0.350 | 0.350 | 0.350 | 0.350 | 5.31335e+08 | 5.46851e-07 | 119.8 |
| sky130_fd_pr__pfet_01v8_lvt | 0.440 | 0.20 | fast | 0.350 | 0.350 | 0.350 | 0.350 | 5.28558e+08 | 5.60945e-07 | 119.8 |
| sky130_fd_pr__pfet_01v8_lvt | 0.600 | 0.20 | fast | 0.350 | 0.350 | 0.350 | 0.350 | 5.05081e+08 | 6.84694e-07 | 119.8 |
| sky130_fd_pr__pfet_01v8_lvt | 0.840 | 0.20 | fast | 0.350 | 0.350 | 0.350 | 0.350 | 4.75494e+08 | 8.76299e-07 | 119.8 |
| sky130_fd_pr__pfet_01v8_lvt | 1.000 | 0.20 | fast | 0.350 | 0.350 | 0.350 | 0.350 | 4.62046e+08 | 1.00214e-06 | 119.8 |
| sky130_fd_pr__pfet_01v8_lvt | 1.260 | 0.20 | fast | 0.350 | 0.350 | 0.350 | 0.350 | 4.30089e+08 | 1.16735e-06 | 119.8 |
| sky130_fd_pr__pfet_01v8_lvt | 1.500 | 0.20 | fast | 0.350 | 0.350 | 0.350 | 0.350 | 4.12532e+08 | 1.32649e-06 | 119.8 |
| sky130_fd_pr__pfet_01v8_lvt | 2.000 | 0.20 | fast | 0.350 | 0.350 | 0.350 | 0.350 | 3.89944e+08 | 1.66096e-06 | 119.8 |

The drawable columns of reports/coc.tsv: l_draw_min_um is the type's minimum L plus the
gate-length margin of §3.3 (0 in revision 2), so l_coc_drawn_um equals l_coc_um in every row;
the grader's coc_length check compares drawn gates with l_coc_drawn_um.

CoC against L at 0.20 V, typical corner, one curve per width:

- sky130_fd_pr__nfet_01v8: [coc-cocl-n18.svg](coc-cocl-n18.svg)
- sky130_fd_pr__nfet_01v8_lvt: [coc-cocl-nlv.svg](coc-cocl-nlv.svg)
- sky130_fd_pr__pfet_01v8: [coc-cocl-p18.svg](coc-cocl-p18.svg)
- sky130_fd_pr__pfet_01v8_lvt: [coc-cocl-plv.svg](coc-cocl-plv.svg)

## Stacks (§5.3)

The n-type and the p-type the labs will use (the pair chosen below, §5.7), two devices of one type
at its finger width (§5.6, below) and at the same L. sb: in series, the
bottom (rail-side) device switching and the top held on; st: in series, the top switching and
the bottom held on; pp: in parallel, one switching and the other held off. I is the output
current, Cgg that of the switching device, Cdb the junction capacitance of the output drain(s)
(the top device's in series, both in parallel); the series middle node settles to its DC value
and its junction capacitance is not counted. series: the L that maximises the mean CoC of sb and
st (a series pair is drawn at one length). l_single_coc_um: the single device's CoC length at the
same type, W, supply and corner.

| type | config | w_um | vdd_v | corner | l_coc_um | l_imax_um | band_lo_um | band_hi_um | coc_best_A_per_F | l_single_coc_um |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8_lvt | sb | 0.440 | 0.20 | typical | 0.445 | 0.625 | 0.390 | 0.510 | 19881.9 | 0.440 |
| sky130_fd_pr__nfet_01v8_lvt | st | 0.440 | 0.20 | typical | 0.450 | 0.625 | 0.395 | 0.515 | 20538.4 | 0.440 |
| sky130_fd_pr__nfet_01v8_lvt | series | 0.440 | 0.20 | typical | 0.445 | 0.625 | 0.390 | 0.510 | 20209.8 | 0.440 |
| sky130_fd_pr__nfet_01v8_lvt | pp | 0.440 | 0.20 | typical | 0.465 | 0.615 | 0.405 | 0.535 | 29974.7 | 0.440 |
| sky130_fd_pr__nfet_01v8_lvt | sb | 0.440 | 0.40 | typical | 0.430 | 0.645 | 0.385 | 0.490 | 4.86704e+06 | 0.425 |
| sky130_fd_pr__nfet_01v8_lvt | st | 0.440 | 0.40 | typical | 0.440 | 0.645 | 0.390 | 0.500 | 5.23359e+06 | 0.425 |
| sky130_fd_pr__nfet_01v8_lvt | series | 0.440 | 0.40 | typical | 0.435 | 0.645 | 0.385 | 0.495 | 5.04968e+06 | 0.425 |
| sky130_fd_pr__nfet_01v8_lvt | pp | 0.440 | 0.40 | typical | 0.450 | 0.625 | 0.395 | 0.515 | 8.08773e+06 | 0.425 |
| sky130_fd_pr__nfet_01v8_lvt | sb | 0.440 | 0.60 | typical | 0.310 | 0.415 | 0.280 | 0.345 | 3.01896e+08 | 0.310 |
| sky130_fd_pr__nfet_01v8_lvt | st | 0.440 | 0.60 | typical | 0.315 | 0.415 | 0.285 | 0.350 | 3.26741e+08 | 0.310 |
| sky130_fd_pr__nfet_01v8_lvt | series | 0.440 | 0.60 | typical | 0.315 | 0.415 | 0.285 | 0.350 | 3.14271e+08 | 0.310 |
| sky130_fd_pr__nfet_01v8_lvt | pp | 0.440 | 0.60 | typical | 0.320 | 0.405 | 0.290 | 0.360 | 5.59842e+08 | 0.310 |
| sky130_fd_pr__pfet_01v8 | sb | 0.600 | 0.20 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 94489.9 | 0.150 |
| sky130_fd_pr__pfet_01v8 | st | 0.600 | 0.20 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 97359.5 | 0.150 |
| sky130_fd_pr__pfet_01v8 | series | 0.600 | 0.20 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 95924.7 | 0.150 |
| sky130_fd_pr__pfet_01v8 | pp | 0.600 | 0.20 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 113652 | 0.150 |
| sky130_fd_pr__pfet_01v8 | sb | 0.600 | 0.40 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 2.17024e+06 | 0.150 |
| sky130_fd_pr__pfet_01v8 | st | 0.600 | 0.40 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 2.26102e+06 | 0.150 |
| sky130_fd_pr__pfet_01v8 | series | 0.600 | 0.40 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 2.21563e+06 | 0.150 |
| sky130_fd_pr__pfet_01v8 | pp | 0.600 | 0.40 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 2.63629e+06 | 0.150 |
| sky130_fd_pr__pfet_01v8 | sb | 0.600 | 0.60 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 3.38072e+07 | 0.150 |
| sky130_fd_pr__pfet_01v8 | st | 0.600 | 0.60 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 3.53222e+07 | 0.150 |
| sky130_fd_pr__pfet_01v8 | series | 0.600 | 0.60 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 3.45647e+07 | 0.150 |
| sky130_fd_pr__pfet_01v8 | pp | 0.600 | 0.60 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 4.92294e+07 | 0.150 |
| sky130_fd_pr__nfet_01v8_lvt | sb | 0.440 | 0.20 | slow | 0.670 | 0.995 | 0.585 | 0.775 | 110.93 | 0.665 |
| sky130_fd_pr__nfet_01v8_lvt | st | 0.440 | 0.20 | slow | 0.675 | 0.995 | 0.590 | 0.780 | 112.918 | 0.665 |
| sky130_fd_pr__nfet_01v8_lvt | series | 0.440 | 0.20 | slow | 0.675 | 0.995 | 0.585 | 0.780 | 111.922 | 0.665 |
| sky130_fd_pr__nfet_01v8_lvt | pp | 0.440 | 0.20 | slow | 0.705 | 0.980 | 0.610 | 0.820 | 174.748 | 0.665 |
| sky130_fd_pr__pfet_01v8 | sb | 0.600 | 0.20 | slow | 0.150 | 0.150 | 0.150 | 0.150 | 51.5204 | 0.150 |
| sky130_fd_pr__pfet_01v8 | st | 0.600 | 0.20 | slow | 0.150 | 0.150 | 0.150 | 0.150 | 52.6494 | 0.150 |
| sky130_fd_pr__pfet_01v8 | series | 0.600 | 0.20 | slow | 0.150 | 0.150 | 0.150 | 0.150 | 52.0849 | 0.150 |
| sky130_fd_pr__pfet_01v8 | pp | 0.600 | 0.20 | slow | 0.150 | 0.150 | 0.150 | 0.150 | 71.6368 | 0.150 |

## Width and fingers (§5.6)

Best CoC (A/F) of each width at 0.20 V, typical corner; the finger width is the width
of the best CoC, or the nearest swept width the template draws (from the relaxed minimum W,
0.440 um, to the widest finger of the type's implant band).

| type | W (um): best CoC (A/F) | finger W (um) | reason |
|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.420: 8692.6; 0.440: 8263.2; 0.600: 5106; 0.840: 3436.4; 1.000: 3191; 1.260: 3066.9; 1.500: 3005.2; 2.000: 2945.4 | 0.440 | best CoC at 0.420 um, which the template cannot draw (drawable 0.440..1.285 um): nearest drawable width |
| sky130_fd_pr__nfet_01v8_lvt | 0.420: 39641; 0.440: 38413; 0.600: 32732; 0.840: 29256; 1.000: 28050; 1.260: 29908; 1.500: 31124; 2.000: 32811 | 0.440 | best CoC at 0.420 um, which the template cannot draw (drawable 0.440..1.285 um): nearest drawable width |
| sky130_fd_pr__pfet_01v8 | 0.420: 1.57e+05; 0.440: 1.6416e+05; 0.600: 1.6498e+05; 0.840: 1.2266e+05; 1.000: 1.0083e+05; 1.260: 83389; 1.500: 73117; 2.000: 60956 | 0.600 | best CoC of 8 widths |
| sky130_fd_pr__pfet_01v8_lvt | 0.420: 2.3722e+07; 0.440: 2.2205e+07; 0.600: 1.6327e+07; 0.840: 1.5833e+07; 1.000: 1.5536e+07; 1.260: 1.4927e+07; 1.500: 1.45e+07; 2.000: 1.3912e+07 | 0.440 | best CoC at 0.420 um, which the template cannot draw (drawable 0.440..1.445 um): nearest drawable width |

## Device pairs (§5.7)

Every n-type x p-type of §2.2, each at its finger width and CoC length (0.20 V, typical), with 1
or 2 fingers of each device, as an inverter: a 29-stage ring at 0.20 V at the typical
and slow corners (frequency from the 3rd to the 6th rising crossing of VDD/2, energy per cycle
= VDD x supply charge over those 3 periods / 3), and the DC swing of §8.4 (input at each rail,
fan-out of 4 copies, every supply, typical and slow corners). Wiring load on every ring node:
1.2e-15 F, the mean per-stage load of the routed inverter block's C-only
extraction (bench/coc/wireload.tcl: net capacitance plus the pin capacitances inside the driving
and the driven cell; the device models carry the junction and gate capacitances); tests/test_coc.tcl
compares it with the CI block's extraction. Ring transients use reltol 1e-3 (`gmin=1e-18 abstol=1e-17 chgtol=1e-20 reltol=1e-3 vntol=1e-7 method=gear rshunt=1e17`).
The kit row is sky130_fd_sc_hd__inv_1's own sizing (its devices read from the kit's netlist) on the
same ring and load: the reference of the ratios (§6.4(a) asks for at least
200 x its frequency at no more than 0.8 x its energy per cycle).

| id | n_type | n_nf | n_w_um | n_l_um | p_type | p_nf | p_w_um | p_l_um | tt_freq_Hz | tt_energy_J | tt_peak_V | tt_trough_V | ss_freq_Hz | ss_energy_J | tt_freq_over_kit | tt_energy_over_kit | tt_rank | ss_rank | verdict | failures |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| c01 | sky130_fd_pr__nfet_01v8 | 1 | 0.440 | 0.285 | sky130_fd_pr__pfet_01v8 | 1 | 0.600 | 0.150 | 948.127 | 1.3787e-14 | 0.2004 | 0.008665 | 2.08499 | 4.2371e-15 | 89.09 | 1.591 | 7 | 7 | meets | - |
| c02 | sky130_fd_pr__nfet_01v8 | 1 | 0.440 | 0.285 | sky130_fd_pr__pfet_01v8 | 2 | 0.600 | 0.150 | - | - | - | - | - | - | - | - | - | - | fails | typical 0.20 V: output 0.02007 V with input high (limit 0.02 V); rings not run (fails the DC swing) |
| c03 | sky130_fd_pr__nfet_01v8 | 2 | 0.440 | 0.285 | sky130_fd_pr__pfet_01v8 | 1 | 0.600 | 0.150 | 1205.19 | 1.3222e-14 | 0.2011 | 0.003918 | 2.49658 | 5.569e-15 | 113.2 | 1.526 | 5 | 6 | meets | - |
| c04 | sky130_fd_pr__nfet_01v8 | 2 | 0.440 | 0.285 | sky130_fd_pr__pfet_01v8 | 2 | 0.600 | 0.150 | 1167.53 | 2.2375e-14 | 0.2007 | 0.008568 | 2.57278 | 7.0556e-15 | 109.7 | 2.582 | 6 | 5 | meets | - |
| c05 | sky130_fd_pr__nfet_01v8 | 1 | 0.440 | 0.285 | sky130_fd_pr__pfet_01v8_lvt | 1 | 0.440 | 0.350 | - | - | - | - | - | - | - | - | - | - | fails | typical 0.20 V: output 0.1978 V with input high (limit 0.02 V); slow 0.20 V: output 0.02178 V with input high (limit 0.02 V); rings not run (fails the DC swing) |
| c06 | sky130_fd_pr__nfet_01v8 | 1 | 0.440 | 0.285 | sky130_fd_pr__pfet_01v8_lvt | 2 | 0.440 | 0.350 | - | - | - | - | - | - | - | - | - | - | fails | typical 0.20 V: output 0.1989 V with input high (limit 0.02 V); slow 0.20 V: output 0.07986 V with input high (limit 0.02 V); rings not run (fails the DC swing) |
| c07 | sky130_fd_pr__nfet_01v8 | 2 | 0.440 | 0.285 | sky130_fd_pr__pfet_01v8_lvt | 1 | 0.440 | 0.350 | - | - | - | - | - | - | - | - | - | - | fails | typical 0.20 V: output 0.1955 V with input high (limit 0.02 V); rings not run (fails the DC swing) |
| c08 | sky130_fd_pr__nfet_01v8 | 2 | 0.440 | 0.285 | sky130_fd_pr__pfet_01v8_lvt | 2 | 0.440 | 0.350 | - | - | - | - | - | - | - | - | - | - | fails | typical 0.20 V: output 0.1978 V with input high (limit 0.02 V); slow 0.20 V: output 0.02178 V with input high (limit 0.02 V); rings not run (fails the DC swing) |
| c09 | sky130_fd_pr__nfet_01v8_lvt | 1 | 0.440 | 0.440 | sky130_fd_pr__pfet_01v8 | 1 | 0.600 | 0.150 | 3087.56 | 7.0367e-15 | 0.2018 | 0.0009403 | 5.96731 | 3.9016e-15 | 290.1 | 0.8121 | 3 | 3 | chosen | - |
| c10 | sky130_fd_pr__nfet_01v8_lvt | 1 | 0.440 | 0.440 | sky130_fd_pr__pfet_01v8 | 2 | 0.600 | 0.150 | 2914.26 | 1.147e-14 | 0.2015 | 0.002839 | 6.90527 | 5.0854e-15 | 273.8 | 1.324 | 4 | 2 | meets | - |
| c11 | sky130_fd_pr__nfet_01v8_lvt | 2 | 0.440 | 0.440 | sky130_fd_pr__pfet_01v8 | 1 | 0.600 | 0.150 | 3582.24 | 8.1297e-15 | 0.203 | -0.001194 | 5.50419 | 5.2339e-15 | 336.6 | 0.9383 | 2 | 4 | meets | - |
| c12 | sky130_fd_pr__nfet_01v8_lvt | 2 | 0.440 | 0.440 | sky130_fd_pr__pfet_01v8 | 2 | 0.600 | 0.150 | 3786.85 | 1.1484e-14 | 0.2027 | 0.0005138 | 7.36393 | 6.3758e-15 | 355.8 | 1.325 | 1 | 1 | meets | - |
| c13 | sky130_fd_pr__nfet_01v8_lvt | 1 | 0.440 | 0.440 | sky130_fd_pr__pfet_01v8_lvt | 1 | 0.440 | 0.350 | - | - | - | - | - | - | - | - | - | - | fails | typical 0.20 V: output 0.1885 V with input high (limit 0.02 V); rings not run (fails the DC swing) |
| c14 | sky130_fd_pr__nfet_01v8_lvt | 1 | 0.440 | 0.440 | sky130_fd_pr__pfet_01v8_lvt | 2 | 0.440 | 0.350 | - | - | - | - | - | - | - | - | - | - | fails | typical 0.20 V: output 0.1945 V with input high (limit 0.02 V); rings not run (fails the DC swing) |
| c15 | sky130_fd_pr__nfet_01v8_lvt | 2 | 0.440 | 0.440 | sky130_fd_pr__pfet_01v8_lvt | 1 | 0.440 | 0.350 | - | - | - | - | - | - | - | - | - | - | fails | typical 0.20 V: output 0.175 V with input high (limit 0.02 V); rings not run (fails the DC swing) |
| c16 | sky130_fd_pr__nfet_01v8_lvt | 2 | 0.440 | 0.440 | sky130_fd_pr__pfet_01v8_lvt | 2 | 0.440 | 0.350 | - | - | - | - | - | - | - | - | - | - | fails | typical 0.20 V: output 0.1885 V with input high (limit 0.02 V); rings not run (fails the DC swing) |
| kit | sky130_fd_pr__nfet_01v8 | 1 | 0.650 | 0.150 | sky130_fd_pr__pfet_01v8_hvt | 1 | 1.000 | 0.150 | 10.6425 | 8.6644e-15 | 0.1983 | -0.001549 | - | - | 1 | 1 | - | - | reference | the kit's sky130_fd_sc_hd__inv_1 sizing (not a candidate) |

**The bench's choice for eflab__inv_1** (the next issue draws it): 1 finger(s) of
sky130_fd_pr__nfet_01v8_lvt W 0.440 um at L 0.440 um, and
1 finger(s) of sky130_fd_pr__pfet_01v8 W 0.600 um at L
0.150 um (candidate c09): none of the 7 candidates that meet the swing reaches both terms of §6.4(a) pre-layout; of the 4 that reach at least 200 x the kit sizing's frequency, the one with the least energy per cycle.

### The review's figures beside this bench's

The issue that asked for this bench quoted a review's CoC figures and pre-layout rings. The CoC of
nfet_01v8 at 0.20 V typical: 8692.6 A/F at W 0.42 um and 3436.4 A/F at
W 0.84 um here (review: about 8700 and 3400 A/F). The review's rings, run on this bench (same
stages, options and corner; the load per stage as the review stated it):

| id | load (F) | sizing | n_l_um | p_l_um | freq_Hz | energy_J | review |
|---|---|---|---|---|---|---|---|
| rv1 | 5e-16 | n181x0.840_p181x0.440 | 0.415 | 0.170 | 572.642 | 7.179e-15 | 572 Hz |
| rv2 | 5e-16 | n182x0.420_p181x0.440 | 0.290 | 0.170 | 1087.35 | 5.7557e-15 | 1140 Hz |
| rv3 | 5e-16 | n182x0.420_p181x0.440 | 0.290 | 0.150 | 1475.35 | 8.3509e-15 | 1552 Hz |
| rv4 | 1.5e-15 | nlv1x0.420_p181x0.420 | 0.450 | 0.150 | 2701.4 | 5.9963e-15 | 274 x the kit sizing's frequency, 0.64 x its energy |
| rv5 | 1.5e-15 | n181x0.650_phv1x1.000 | 0.150 | 0.150 | 9.90191 | 9.3119e-15 | the reference of rv4 |
| rv4/rv5 | - | - | - | - | 272.8 | 0.6439 | 274 and 0.64 |

The sizings of the pair table differ from the review's: fingers here are drawn at
0.440 um or wider (the relaxed difftap.2 of §3.3; the review used the kit's 0.42 um), each
type's finger width is its own best-CoC width (§5.6), and the per-stage load is the routed block's
1.2e-15 F rather than 0.5 or 1.5 fF.

## Transient check (§5.5)

The chosen pair's types and finger counts; each gate pre-layout with its CoC lengths (inv: single
devices; nand2: n series, p parallel; nor2: n parallel, p series; a21oi: n A1/A2 series, B1
parallel, p series); the ring through input A (A1) with the other inputs at their non-controlling
values. The L of the role's devices on the 5 nm grid over the 2 % band plus 30 nm each side,
29 stages, the same wiring load, 0.20 V typical. Figure (§5.5): |L_CoC - L_transient| <=
10 nm (01v8 types) or 60 nm (lvt types), and f(L_CoC) >= 0.98 x f(L_transient).

| gate | role | type | coc_from | l_coc_um | band_lo_um | band_hi_um | sweep_lo_um | sweep_hi_um | l_transient_um | f_max_Hz | f_ratio | limit_nm | l_tr_within_resolution_um | verdict | detail |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv | n | sky130_fd_pr__nfet_01v8_lvt | single | 0.440 | 0.385 | 0.505 | 0.355 | 0.535 | 0.510 | 3130.62 | 0.9860 | 60 | 0.490..0.525 | unmet | \|L_CoC - L_transient\| = 70 nm (limit 60 nm), f(L_CoC)/f(L_transient) = 0.9860 (limit 0.98) |
| nand2 | n | sky130_fd_pr__nfet_01v8_lvt | series | 0.445 | 0.390 | 0.510 | 0.360 | 0.540 | 0.535 | 1691.87 | 0.9773 | 60 | 0.520..0.540 | unmet | \|L_CoC - L_transient\| = 90 nm (limit 60 nm), f(L_CoC)/f(L_transient) = 0.9773 (limit 0.98) |
| nor2 | n | sky130_fd_pr__nfet_01v8_lvt | parallel | 0.465 | 0.405 | 0.535 | 0.375 | 0.565 | 0.500 | 2420.79 | 0.9970 | 60 | 0.485..0.515 | met | \|L_CoC - L_transient\| = 35 nm (limit 60 nm), f(L_CoC)/f(L_transient) = 0.9970 (limit 0.98) |
| a21oi | n | sky130_fd_pr__nfet_01v8_lvt | series | 0.445 | 0.390 | 0.510 | 0.360 | 0.540 | 0.540 | 1286.03 | 0.9746 | 60 | 0.525..0.540 | unmet | \|L_CoC - L_transient\| = 95 nm (limit 60 nm), f(L_CoC)/f(L_transient) = 0.9746 (limit 0.98) |
| inv-noload | n | sky130_fd_pr__nfet_01v8_lvt | single | 0.440 | 0.385 | 0.505 | 0.355 | 0.535 | 0.475 | 4917.02 | 0.9963 | 60 | 0.460..0.490 | informational (met) | \|L_CoC - L_transient\| = 35 nm (limit 60 nm), f(L_CoC)/f(L_transient) = 0.9963 (limit 0.98) |
| inv | p | sky130_fd_pr__pfet_01v8 | - | - | - | - | - | - | - | - | - | - | - | not swept | its CoC length (single) is the type's minimum L, 0.150 um: not swept |
| nand2 | p | sky130_fd_pr__pfet_01v8 | - | - | - | - | - | - | - | - | - | - | - | not swept | its CoC length (parallel) is the type's minimum L, 0.150 um: not swept |
| nor2 | p | sky130_fd_pr__pfet_01v8 | - | - | - | - | - | - | - | - | - | - | - | not swept | its CoC length (series) is the type's minimum L, 0.150 um: not swept |
| a21oi | p | sky130_fd_pr__pfet_01v8 | - | - | - | - | - | - | - | - | - | - | - | not swept | its CoC length (series) is the type's minimum L, 0.150 um: not swept |

l_tr_within_resolution_um: the swept lengths whose ring frequency lies within the simulator's
resolution of the highest (the largest frequency change of the tightened-options runs below): where
the curve is that flat, the grid point of the highest frequency is not resolved, and the figure is
judged on L_transient as found (the argmax), as §5.5 defines it. The row inv-noload is the inverter's
sweep again without wiring load (an inverter driving an identical one, the case the CoC method
models, thesis §5.1); it is not judged.

Ring frequency against L:

- inv, n: [coc-ring-inv-n.svg](coc-ring-inv-n.svg)
- nand2, n: [coc-ring-nand2-n.svg](coc-ring-nand2-n.svg)
- nor2, n: [coc-ring-nor2-n.svg](coc-ring-nor2-n.svg)
- a21oi, n: [coc-ring-a21oi-n.svg](coc-ring-a21oi-n.svg)
- inv-noload, n: [coc-ring-inv-noload-n.svg](coc-ring-inv-noload-n.svg)

Simulator accuracy of the rings (§4.4): the chosen inverter's ring and the inverter sweep's L_CoC and
L_transient points again with gmin, abstol, reltol, vntol and chgtol divided by 10:

| ring | point | freq_Hz | freq_tightened_Hz | freq_change | energy_change | within_limit |
|---|---|---|---|---|---|---|
| pair | c09 | 3087.56 | 3089.53 | 0.000639 | 0.000251 | yes |
| inv-n | l440 | 3086.89 | 3089.53 | 0.000855 | 0.000701 | yes |
| inv-n | l510 | 3130.62 | 3132.92 | 0.000735 | 0.000311 | yes |

## Run time (§5.5, row coc.runtime)

| part | ngspice seconds |
|---|---|
| CoC bench, single devices (typical, slow, fast sessions) | 586 |
| CoC bench, stacks (typical, slow) | 212 |
| device pairs (DC swing of 16 candidates, rings of those that meet it, the kit sizing's and the review's rings) | 224 |
| transient sweeps (187 ring runs) | 841 |
| ring accuracy check (tightened options) | 34 |

## Rows of the specification

| row | status | detail |
|---|---|---|
| coc.bench | met | 4 types x 3 supplies at the typical corner in one ngspice session (327.2 s), minimum W, the cells' widths and at least 8 widths to 2.000 um |
| coc.corners | met | slow (ss, -40 C) and fast (ff, 125 C) corners at 0.20 V, a session each, every type and width |
| coc.stack-series | met | the chosen pair's types sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8, configurations sb, st, series, three supplies typical and 0.20 V slow, beside the single device's CoC length |
| coc.stack-parallel | met | the chosen pair's types sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8, configurations pp, three supplies typical and 0.20 V slow, beside the single device's CoC length |
| coc.widths | met | finger widths n18 0.440 um, nlv 0.440 um, p18 0.600 um, plv 0.440 um (best CoC at 0.20 V typical of each type's widths, or the nearest the template draws) |
| coc.pairs | met | 16 candidate pairs and fingers, 7 meeting the swing everywhere, ranked at 0.20 V typical and slow; choice c09 (nlv1x0.440_p181x0.600): none of the 7 candidates that meet the swing reaches both terms of §6.4(a) pre-layout; of the 4 that reach at least 200 x the kit sizing's frequency, the one with the least energy per cycle |
| coc.transient.inv | unmet | n (sky130_fd_pr__nfet_01v8_lvt): \|L_CoC - L_transient\| = 70 nm (limit 60 nm), f(L_CoC)/f(L_transient) = 0.9860 (limit 0.98); p (sky130_fd_pr__pfet_01v8): its CoC length (single) is the type's minimum L, 0.150 um: not swept |
| coc.transient.nand2 | unmet | n (sky130_fd_pr__nfet_01v8_lvt): \|L_CoC - L_transient\| = 90 nm (limit 60 nm), f(L_CoC)/f(L_transient) = 0.9773 (limit 0.98); p (sky130_fd_pr__pfet_01v8): its CoC length (parallel) is the type's minimum L, 0.150 um: not swept |
| coc.transient.nor2 | met | n (sky130_fd_pr__nfet_01v8_lvt): \|L_CoC - L_transient\| = 35 nm (limit 60 nm), f(L_CoC)/f(L_transient) = 0.9970 (limit 0.98); p (sky130_fd_pr__pfet_01v8): its CoC length (series) is the type's minimum L, 0.150 um: not swept |
| coc.transient.a21oi | unmet | n (sky130_fd_pr__nfet_01v8_lvt): \|L_CoC - L_transient\| = 95 nm (limit 60 nm), f(L_CoC)/f(L_transient) = 0.9746 (limit 0.98); p (sky130_fd_pr__pfet_01v8): its CoC length (series) is the type's minimum L, 0.150 um: not swept |
| sim.accuracy.coc-rings | met | ring frequency and energy per cycle with the options tightened 10-fold: changes (frequency/energy) pair c09: 0.000639/0.000251, inv-n l440: 0.000855/0.000701, inv-n l510: 0.000735/0.000311 (limit 0.01) |
| coc.runtime | met | CoC bench 586 s of ngspice time (single devices, three sessions) and 212 s (stacks); transient sweep 841 s for 187 ring runs |

