# Routed block, spine form (EFLAB specification §9, §4.3, §9.4)

The block `ring29_inv`: a 29-stage ring of `eflab__inv_1` (stage xI drives xI+1, x28 drives x0),
ring node n0 buffered by one more `eflab__inv_1` (`xbuf`) to the output port `out`; tap cells by
the tap policy; fill. Built by `make block` (`tclsh block/run.tcl`), rows written to
`build/results/block.tsv`; the make target fails when a gate fails or cannot run.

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
| ring period | `block/sta.tcl` per corner: Liberty + `ring29_inv.sdc` + `extract_parasitics` (OpenRCX, tt: nom rules, ss: max rules) | openroad (OpenSTA) |

The judges of every report are in `block/gates.tcl`; tests in `tests/test_block.tcl`.

## Results of `make block`

Run: `make block` in a working tree at commit e4485f6 (clean apart from the CoC bench's files, which
the block does not read; this machine, 8 cores shared with other work; not a `.ci/run` clone), rows
from `build/results/block.tsv`. The committed cells at that commit: `eflab__inv_1` with its pfet at
L 0.150 um (EFLAB specification, §3.3 revision 2) and the Liberty files made by `make char` at
dc4afa1. Each gate is written as `block.spine.<gate>`; the specification's rows `block.<gate>`
speak of the whole block of §9.1 and stay on the unmet list until the nand2, nor2 and a21oi rings
and the release cells of §6.2 are in it.

| gate | result |
| --- | --- |
| block.spine.pnr | met: 0 router violations; 4 rows filled, taps at both row ends, largest tap distance 27.60 um (limit 27.60) |
| block.spine.drc-magic | met: Magic drc(full): 0 errors |
| block.spine.drc-klayout | met: KLayout deck: 0 errors in 236 categories |
| block.spine.lvs | met: netgen: circuits match uniquely, pins VGND VPWR out |
| block.spine.sim.tt_025C_0v20 | met: 551.517 Hz over 5 periods; `out`: lowest peak 0.2012 V, highest trough 0.0058 V (limits 0.18 / 0.02 V) |
| block.spine.sim.ss_n40C_0v20 | met: 1.36632 Hz; `out`: lowest peak 0.2028 V, highest trough -0.0024 V |
| block.spine.sta-vs-sim | met: tt 551.52 Hz simulated, OpenSTA period 1.9082 ms (524.07 Hz), 5.2 % apart; ss 1.3663 Hz simulated, OpenSTA period 0.68843 s (1.4526 Hz), 5.9 % apart (limit 10 %, §9.3) |
| block.spine.sta-negative-delay.tt_025C_0v20 | **unmet** (a figure, on the unmet list): 1 negative stage delay in OpenSTA's ring trips, stage x8 (rise-start trip) -1.68 us |
| block.spine.sta-negative-delay.ss_n40C_0v20 | met: every stage delay positive |
| block.timing-setup | met: SDC and corner/RC pairs equal §9.4/§4.3; derates applied (arrival ratios 0.9500/1.0500); input slew 58 us (tt) / 31000 us (ss), the 3rd slew index; output load 9.71 fF (tt) / 9.55 fF (ss) = 4 x the pin capacitance of eflab__inv_1 |

The negative stage delay: stage x8's input falls with a 71.5 us slew, past slew index 3 (58 us)
of `lib/eflab_tt_025C_0v20.lib`, whose cell_rise entries at slew index 4 and 5 are negative
(-68.6 us ... -480.6 us; 8 negative cell_rise entries in the file, 3 in the file of the 0.170 um
pfet before it): with the pfet at L 0.150 um and W 0.44 um against the nfet at W 0.84 um, L 0.415 um,
the output crosses VDD/2 before a slowly falling input does (found at af9dfdb by a copy of
`block/sta.tcl` printing each stage's arrival and input slew, run by hand; that copy is not
committed). Until e4485f6 the script judged "OpenSTA timed the whole ring" by arrivals that
strictly increase along the ring, which such a stage breaks although the ring was timed; the script
now asks OpenSTA for a timing path from x0/Y through every stage's input (a copy with a second stage
disabled, tests/faults/sta-second-cut.patch, fails naming stage 6), and writes negative stage delays
as the figure row above. Negative delay entries break the range rule of §8.7 (no delay or transition
entry is negative), which `bench/char/libcheck.tcl content` does not check yet; the inverter's
re-size and the table ranges are later issues.

Figures of the previous report, for comparison (commit 326fded, pfet at L 0.170 um, `make block`
inside `.ci/run`): sim tt 438.647 Hz, ss 0.604319 Hz; OpenSTA tt 425.72 Hz (3.0 % apart), ss
0.61758 Hz (2.1 % apart).

Step times of the run at e4485f6 (`build/block/summary.txt`): netlist 0.0 s, LEFs 0.6 s, place and
route 1.2 s, merge and Magic DRC 1.4 s, KLayout 4.9 s, extraction 2.8 s, LVS 0.1 s, STA 0.2 and
0.3 s, simulation 19.0 s (both corners in parallel), total 30.0 s.

The STA part is also tested on `tests/cases/block/tiny.lib`, a made-up Liberty written for the
tests only; its period is not a figure of the library.

## Simulation

Extracted netlist with capacitance (Magic, hierarchical, coupling included); no resistance:
`extresist all` on the hierarchical block ended in a segmentation fault (Magic 8.3.629); on a
flattened copy it ran but renamed the supply port. Corners: tt 25 C and ss -40 C at 0.20 V,
`.lib ... sky130.lib.spice tt|ss`, options gmin=1e-18 abstol=1e-17 chgtol=1e-20 reltol=1e-4
vntol=1e-7 method=gear, one thread. `out` carries four `eflab__inv_1` of the same extraction
(fan-out of 4). Start: `.ic` with the ring nodes alternately VDD and 0. Run length by count of
periods: first tstop 25 ms (tt) / 15 s (ss); when fewer than 8 rising crossings of VDD/2 are seen,
the next run is sized from the period seen (at most 3 runs). Judged on `out` and on ring node n0:
frequency = 5 / (time of 5 periods after 2 start-up periods); in each of the 5 periods the peak
must reach 0.9 VDD and the trough 0.1 VDD (§8.4).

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
`block/config.tcl`: tt 25 C with `rules.openrcx.sky130A.nom.calibre`, ss -40 C with
`rules.openrcx.sky130A.max.calibre`.

## Not done / open

- The tt STA step fails since the inverter's pfet went to L 0.150 um (results above): negative
  cell_rise entries in the tt Liberty file; rows block.spine.sta-vs-sim and block.timing-setup
  are unmet for that reason until the inverter is re-sized or the characterisation changes.

- The block of §9.1: rings of nand2, nor2 and a21oi (29 stages each, other inputs tied by
  eflab__conb_1) and the release cells of §6.2 (inv_2, inv_4, buf_2 buffering ring taps) are not
  built; the rows block.pnr, block.drc-magic, block.drc-klayout, block.lvs, block.sim.* and
  block.sta-vs-sim stay on the unmet list for that reason.
- Simulation at 0.40 V and 0.60 V (rows block.sim.tt_025C_0v40 and _0v60): not run.
- Resistance in the simulated netlist: Magic's `extresist all` crashed on the hierarchical block;
  the simulation uses the capacitance-only extraction.
