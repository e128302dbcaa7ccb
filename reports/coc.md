# CoC channel lengths (spine run)

EFLAB specification, §5.1 and §5.2; method of the "Sub-threshold channel-length optimisation
thesis (Current-over-Capacitance method)", §5.1.

Run: `tclsh bench/coc/coc.tcl` (writes build/coc/; `-out DIR` for another folder), then
`tclsh bench/coc/compare.tcl reports/coc.tsv build/coc/coc.tsv` to check a regenerated table
against this one (l_coc_um of every committed row).

commit: 1495b12 (`tclsh bench/coc/coc.tcl` at this commit gave this table; it is regenerated and compared
with this one by tests/test_coc.tcl on every CI run)

## Method

- One ngspice 45 session, one thread (`.spiceinit`: ngbehavior=hsa, ng_nomodcheck,
  num_threads=1), `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`, `.temp 25`,
  options gmin=1e-18 abstol=1e-17 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear, plus
  `.options klu` (KLU linear solver; the same deck run with ngspice's default Sparse 1.3 printed
  identical values, all 17848 of them to 10 digits, and took 78.4 s against 32.0 s).
- Every (type, W, L, bias point) is its own instance of the kit subcircuit on two shared ideal
  sources (VDD and VDD/2); one `op`; the op-point parameters of every instance are saved and
  printed (`@m.<inst>.msky130_fd_pr__nfet_01v8[id]` etc.). L = 0.150 to 2.000 um on the 5 nm grid
  (371 values); 4 x 371 x 2 = 2968 devices. Widths: nfet 0.42 (minimum) and 0.84 (eflab__inv_1);
  pfet 0.42 (minimum) and 0.44 (the pfet W of eflab__inv_1 as committed in
  labs/inv/eflab__inv_1.spice).
- Bias points (VDD = 0.20 V): a) Vgs = VDD/2, Vds = VDD; b) Vgs = VDD, Vds = VDD/2; source and
  bulk at the rail. PMOS mirrored: source and bulk at VDD, a) Vsg = VDD/2, Vsd = VDD;
  b) Vsg = VDD, Vsd = VDD/2.
- Drain/source geometry as drawn: AD = AS = W x 0.305 um, PD = PS = 2 (W + 0.305 um).
- Per point: I = |id|; Cgg = cgg + cgso + cgdo + cgbo; Cdb = capbd. I, Cgg and Cdb are each
  averaged over the two points; CoC = I / (Cgg + Cdb). L_coc = argmax CoC, L_imax = argmax I
  (the first, i.e. shorter, L on an exact tie). Band = the run of consecutive grid L around
  L_coc with CoC >= 0.98 x best (§5.2 flat band 0.02); in this run no L outside that run was
  within 2 %.

How Cgg was checked: BSIM4's op parameter `cgg` excludes the overlap capacitances. In a
one-device AC run (nfet W 0.42, L 0.15, Vgs 0.1 V, Vds 0.2 V) the AC gate capacitance
-Im(I_g)/(2 pi f) at 1 MHz was 3.621613e-16 F, equal to cgg + cgso + cgdo + cgbo
(1.552450e-16 + 1.034517e-16 + 1.034517e-16 + 1.3e-20), while cgg alone was 1.552450e-16 F.
The bench repeats this check in its own session on eight devices (nfet and pfet, W 0.42, L 0.15
and 2.0, both bias points) and fails if the two differ by more than 0.1 %; largest difference
seen: 1.4e-7 (relative).

## Results (tt, 25 C, 0.20 V)

| type | w_um | vdd_v | corner | l_coc_um | l_imax_um | band_lo_um | band_hi_um | coc_best_A_per_F | l_draw_min_um | l_coc_drawn_um | coc_drawn_frac | seconds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.420 | 0.20 | typical | 0.290 | 0.310 | 0.270 | 0.315 | 8692.6 | 0.150 | 0.290 | 1.000 | 27.1 |
| sky130_fd_pr__nfet_01v8 | 0.840 | 0.20 | typical | 0.415 | 0.460 | 0.380 | 0.460 | 3436.44 | 0.150 | 0.415 | 1.000 | 27.1 |
| sky130_fd_pr__pfet_01v8 | 0.420 | 0.20 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 157003 | 0.150 | 0.150 | 1.000 | 27.1 |
| sky130_fd_pr__pfet_01v8 | 0.440 | 0.20 | typical | 0.150 | 0.150 | 0.150 | 0.150 | 164158 | 0.150 | 0.150 | 1.000 | 27.1 |

Columns l_draw_min_um, l_coc_drawn_um and coc_drawn_frac: the shortest length a cell may draw is
the type's minimum L of EFLAB specification §2.2 plus the gate-length margin of §3.3 (0 in
revision 2, which makes gate length the §5 device parameter, bounded by the kit's DRC alone);
l_coc_drawn_um is the CoC length among lengths at or above it, and coc_drawn_frac its CoC as a
fraction of the best of the whole sweep. The grader's coc_length check compares drawn lengths with
l_coc_drawn_um. (Revision 1 put the +0.02 um margin on the gate length too, which held the pfet at
0.170 um, 35 % of its best CoC.)
