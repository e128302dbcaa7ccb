# Routed block, spine form (EFLAB specification §9, §4.3, §9.4)

The block `ring29_inv`: a 29-stage ring of `eflab__inv_1` (stage xI drives xI+1, x28 drives x0),
ring node n0 buffered by one more `eflab__inv_1` (`xbuf`) to the output port `out`; tap cells by
the tap policy; fill. Built by `make block` (`tclsh block/run.tcl`), rows written to
`build/results/block.tsv`; the make target fails when a gate fails or cannot run. This report
is written by `block/report.tcl` (`make figures`, build/block/block.md; `make block-update` copies
it here) and compared with this run's by `scripts/reports.tcl` (`make reports`).

## What runs

| step | script | tool |
| --- | --- | --- |
| netlist | `block/ring.tcl` (structural Verilog, module `ring29_inv`) | tclsh |
| cell LEFs | `block/lef.tcl`: `lib/<cell>.lef` where committed, else `lef write` of the .mag; tap and fill get `CLASS CORE WELLTAP` / `CORE SPACER` in the block's copy | Magic |
| place and route | `block/flow.tcl`: floorplan 4 rows x 100 sites (46.0 x 20.4 um core), `tapcell -endcap_master eflab__tap_1 -distance 13.8`, met1 follow-pin rails + met4 straps (1.6 um, pitch 27.14, `-pins met4`), `global_placement -density 0.5`, `place_pins`, `detailed_placement`, `global_route`, `detailed_route -or_seed 42` (one thread), `filler_placement eflab__fill_1`, `write_def`, `write_verilog -include_pwr_gnd -remove_cells {tap fill}`, `write_db` | openroad |
| merged GDS, DRC | `block/merge.tcl`: `lef read` tech LEF, `def read` with the repository's .mag cells on the path (checked), `gds write`; `drc(full)`, `drc check`, `drc listall why` | Magic |
| KLayout DRC | `block/drc_klayout.tcl`: `sky130A_mr.drc` with feol=1 beol=1 offgrid=1 floating_met=0 seal=0 | KLayout |
| extraction | `block/extract.tcl`: `gds read` of the merged GDS, `extract all`, `ext2spice lvs` and with C (`cthresh 0`) | Magic |
| LVS | `block/lvs.tcl`: layout netlist vs `write_verilog` output read by netgen's Verilog reader with the hand-written cell schematics; kit setup + `ignore class` for tap/fill | netgen |
| simulation | `block/sim.tcl` per corner, both corners in parallel | ngspice |
| ring period | `block/sta.tcl` per corner: Liberty + `ring29_inv.sdc` + `extract_parasitics` (OpenRCX, tt_025C_0v20: rules.openrcx.sky130A.nom.calibre, ss_n40C_0v20: rules.openrcx.sky130A.max.calibre) | openroad (OpenSTA) |

The judges of every report are in `block/gates.tcl`; tests in `tests/test_block.tcl`.

## Results of `make block`

Written by `make figures` at commit 84b38b9 from the rows of the same build's `make block`
(`build/results/block.tsv`) and `make figures` (`build/results/figures.tsv`). The cell eflab__inv_1
(devices of its schematic labs/inv/eflab__inv_1.spice: XMN sky130_fd_pr__nfet_01v8_lvt W 0.44 um L 0.44 um; XMP sky130_fd_pr__pfet_01v8 W 0.60 um L 0.15 um); the STA
reads the committed Liberty files (lib/eflab_tt_025C_0v20.lib, lib/eflab_ss_n40C_0v20.lib). Each gate is written as
`block.spine.<gate>`; the specification's rows `block.<gate>` speak of the whole block of §9.1
and stay on the unmet list until the nand2, nor2 and a21oi rings and the release cells of §6.2
are in it.

| gate | result |
| --- | --- |
| block.spine.pnr | met: 0 router violations; 4 rows filled, taps at both row ends, largest tap distance 27.60 um (limit 27.60) |
| block.spine.drc-magic | met: Magic drc(full): 0 errors |
| block.spine.drc-klayout | met: KLayout deck: 0 errors in 236 categories |
| block.spine.lvs | met: netgen: circuits match uniquely, pins VGND VPWR out |
| block.spine.sim.tt_025C_0v20 | met: out: f = 2656.93 Hz over 5 periods, lowest peak 0.2022 V (limit 0.1800), highest trough 0.0011 V (limit 0.0200); ring node x0_A: f = 2656.93 Hz over 5 periods, lowest peak 0.2052 V (limit 0.1800), highest trough -0.0002 V (limit 0.0200); energy: 8.69678e-15 J per cycle (0.20 V x 2.17419e-13 C from the ring's supply over 5 periods, 0.000769986 s .. 0.00265186 s); Vpwr feeds 29 ring stages of eflab__inv_1, the output buffer xbuf and the wiring of ring29_inv; the fan-out-of-4 load on out has its own supply and ground (1 run(s), tstop 0.025 s, 75.263 s) |
| block.spine.sim.ss_n40C_0v20 | met: out: f = 5.07617 Hz over 5 periods, lowest peak 0.2025 V (limit 0.1800), highest trough -0.0029 V (limit 0.0200); ring node x0_A: f = 5.07617 Hz over 5 periods, lowest peak 0.2075 V (limit 0.1800), highest trough -0.0080 V (limit 0.0200); energy: 4.99325e-15 J per cycle (0.20 V x 1.24831e-13 C from the ring's supply over 5 periods, 0.402149 s .. 1.38714 s); Vpwr feeds 29 ring stages of eflab__inv_1, the output buffer xbuf and the wiring of ring29_inv; the fan-out-of-4 load on out has its own supply and ground (1 run(s), tstop 15.0 s, 77.053 s) |
| block.spine.sta-vs-sim | **unmet**: tt_025C_0v20: sim 2656.9 Hz, STA 2944.1 Hz (period 0.00033966 s), difference 9.8 % (limit 10 %); ss_n40C_0v20: sim 5.0762 Hz, STA 6.2494 Hz (period 0.16001 s), difference 18.8 % (limit 10 %) |
| block.spine.sta-negative-delay.tt_025C_0v20 | met: every stage delay of OpenSTA's ring trips is positive |
| block.spine.sta-negative-delay.ss_n40C_0v20 | met: every stage delay of OpenSTA's ring trips is positive |
| block.timing-setup | met: SDC and corner/RC pairs equal §9.4/§4.3; tt_025C_0v20: derates 0.95/1.05 applied (arrival ratios 0.9500/1.0500), input slew 6.3, load 6.8596, rules rules.openrcx.sky130A.nom.calibre; ss_n40C_0v20: derates 0.95/1.05 applied (arrival ratios 0.9500/1.0500), input slew 6400, load 6.56648, rules rules.openrcx.sky130A.max.calibre |

Rows of `make figures` (`block/figures.tcl`; the kit ring is sky130_fd_sc_hd__inv_1 extracted by
`compare/extract.tcl` and simulated by `block/sim.tcl` in the block's topology, without routing
wires, `block/kitring.tcl`):

| figure | result |
| --- | --- |
| figure.inv-ring | **unmet**: energy ratio 1.07 above 0.8: at tt_025C_0v20, 0.20 V: block eflab__inv_1 ring 2656.93 Hz, 8.69678e-15 J per cycle; kit sky130_fd_sc_hd__inv_1 ring 11.9884 Hz, 8.13024e-15 J per cycle (the kit ring has no routing wires, so the ratios are conservative); frequency ratio 221.6 (limit >= 200), energy ratio 1.07 (limit <= 0.8) |
| figure.slow.eflab__inv_1 | met: function bench at ss_n40C_0v20, 0.20 V: 2 row(s), every output reads the model within the swing limit; worst swing margin 9.9890 % of VDD at inputs 0, Y = 0.199978 V (model 1); routed block ring at ss_n40C_0v20: oscillates with full swing (out: f = 5.07617 Hz over 5 periods, lowest peak 0.2025 V (limit 0.1800), highest trough -0.0029 V (limit 0.0200)) |
| sim.accuracy | met: ring frequency and energy per cycle with gmin, abstol, chgtol and vntol tightened 10-fold (EFLAB specification §4.4): largest change block ring at ss_n40C_0v20 freq_hz 5.07617 -> 5.07704 (0.017 %), limit 1.0 %; block ring at tt_025C_0v20 freq_hz 2656.93 -> 2657.09 (0.006 %); block ring at tt_025C_0v20 energy_per_cycle_j 8.69678e-15 -> 8.69626e-15 (0.006 %); block ring at ss_n40C_0v20 freq_hz 5.07617 -> 5.07704 (0.017 %); block ring at ss_n40C_0v20 energy_per_cycle_j 4.99325e-15 -> 4.9929e-15 (0.007 %); kit ring at tt_025C_0v20 freq_hz 11.9884 -> 11.9879 (0.004 %); kit ring at tt_025C_0v20 energy_per_cycle_j 8.13024e-15 -> 8.13106e-15 (0.010 %) |

Negative delay entries (cell_rise, cell_fall) of the Liberty files the STA read, counted by
`block/report.tcl` (EFLAB specification §8.7 allows none): tt_025C_0v20 (lib/eflab_tt_025C_0v20.lib): none; ss_n40C_0v20 (lib/eflab_ss_n40C_0v20.lib): none.

Before the re-size (the inverter of 0.84/0.415 um nfet_01v8 and 0.44/0.150 um pfet_01v8, `make block`
at e4485f6 and at ebf1de3 on the branch that added the energy measure) the ring ran at 551.5 Hz (tt)
and 1.366 Hz (ss), 46 times the kit ring at 2.18 times its energy per cycle, and OpenSTA's tt ring
trips held one negative stage delay from negative cell_rise entries of the tt Liberty file.

## Simulation

Extracted netlist with capacitance (Magic, hierarchical, coupling included); no resistance:
`extresist all` on the hierarchical block ended in a segmentation fault (Magic 8.3.629); on a
flattened copy it ran but renamed the supply port. Corners: tt_025C_0v20 25 C with `rules.openrcx.sky130A.nom.calibre`, ss_n40C_0v20 -40 C with `rules.openrcx.sky130A.max.calibre`
at 0.20 V, `.lib ... sky130.lib.spice` with the corner's section, options tt_025C_0v20: gmin=1e-19 abstol=1e-18 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear; ss_n40C_0v20: gmin=1e-18 abstol=1e-18 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear (the last deck of each corner's run), one thread.
`out` carries four `eflab__inv_1` of the same extraction (fan-out of 4) on a supply and a ground of their
own (`Vpwrl`, `Vgndl`). Energy per cycle: VDD x the charge of the block's supply (the 29 ring
stages, the output buffer `xbuf` and the block's wiring) between the first and the last of the
counted rising crossings of `out`, over those 5 periods, read on the ground side at `Vgnd`
(over whole periods what enters by VPWR leaves by VGND; bench/lib/simopts.tcl says why).
The last run is made again with gmin, abstol, chgtol and vntol divided by 10
(EFLAB specification §4.4; judged by `block/figures.tcl`, row sim.accuracy). Start: `.ic` with the ring nodes
alternately VDD and 0. Run length by count of periods: first tstop 0.025 s (tt_025C_0v20) / 15.0 s (ss_n40C_0v20); when fewer than
8 rising crossings of VDD/2 are seen, the next run is sized from the period seen (at most
3 runs). Judged on `out` and on ring node n0: frequency = 5 / (time of 5 periods after
2 start-up periods); in each of the 5 periods the peak must reach 0.9 VDD and the trough
0.1 VDD (§8.4).

## Ring period by OpenSTA (method)

`set_disable_timing -from A -to Y` on stage x0 opens the ring; OpenSTA then times the
unconstrained path from x0/Y through x1..x28 back to x0/A. A rise-start trip: x0/Y rises at t = 0,
the edge reaches x0/A rising after 28 inversions (arrival_max_rise of x0/A), then passes x0 itself
(its A rise -> Y fall delay from `report_dcalc`, with the slew arriving at x0/A). The fall-start
trip likewise. Each trip is half a period: period = rise trip + fall trip. The start pin's slews are
set (`set_assigned_transition`) to x0's own output slews and the sum repeated until it changes by
less than 1e-6 (at most 8 evaluations). The period is taken with derates set back to 1.0; with the
SDC's derates on, the arrivals are checked to scale by 1.05 (late) and 0.95 (early). The script
checks that OpenSTA has a timing path from x0/Y through every stage's input (it timed the whole ring). Observed
while writing it: OpenSTA cut the loop at x0 on its own whichever stage was disabled (disabling x5
left x0/Y as the start and x6..x28 untimed), so the break stage is x0 and the check fails the run
if another cut appears.

## Timing set-up (`block/ring29_inv.sdc`)

Derates early 0.95 / late 1.05; input transition = the 3rd input-slew index of the corner's
Liberty tables (`block/liberty.tcl` reads the file; every delay and transition table must share
one slew index) on `[all_inputs]` (the ring has no input port, so the list is empty); load on
`[all_outputs]` = 4 x the capacitance of `eflab__inv_1` pin A. Corner/RC pairs in
`block/config.tcl`: tt_025C_0v20 25 C with `rules.openrcx.sky130A.nom.calibre`, ss_n40C_0v20 -40 C with `rules.openrcx.sky130A.max.calibre`.

## Not done / open

- The block of §9.1: rings of nand2, nor2 and a21oi (29 stages each, other inputs tied by
  eflab__conb_1) and the release cells of §6.2 (inv_2, inv_4, buf_2 buffering ring taps) are not
  built; the rows block.pnr, block.drc-magic, block.drc-klayout, block.lvs, block.sim.* and
  block.sta-vs-sim stay on the unmet list for that reason.
- Simulation at 0.40 V and 0.60 V (rows block.sim.tt_025C_0v40 and _0v60): not run.
- Resistance in the simulated netlist: Magic's `extresist all` crashed on the hierarchical block;
  the simulation uses the capacitance-only extraction.
