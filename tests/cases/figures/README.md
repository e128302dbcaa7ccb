# Inputs of tests/test_figures.tcl (block/figures.tcl, EFLAB specification §6.4(a), §6.4(c))

Copies of run outputs (worktree inv-figures at commit ebf1de3; eflab__inv_1 as drawn on main at
ae0bba4, interim numbers):
- `block_tt.txt`, `block_ss.txt`: build/block/sim/sim_tt_025C_0v20.txt and sim_ss_n40C_0v20.txt
  of `make block` (block/sim.tcl on the C-extracted routed block).
- `kit_tt.txt`: build/figures/kitring/sim_tt_025C_0v20.txt of `make figures` (block/kitring.tcl).
- `func.tsv`: build/func/eflab__inv_1/func.tsv of `tclsh bench/func/func.tcl -cell eflab__inv_1
  -netlist <rc.spice of bench/char/views.tcl> -model labs/inv/eflab__inv_1.v -out build/func/eflab__inv_1`.

Written by hand:
- `block_tt_garbled.txt`: block_tt.txt with line 5 cut to a key without a value.
- `block_ss_fail.txt`: a slow-corner simulation that failed on swing.
- `kit_tt_no_energy.txt`: kit_tt.txt without the energy keys (the output of block/sim.tcl before it
  measured energy); `kit_tt_energy_error.txt`: the same with an energy_error line;
  `kit_tt_status_fail.txt`: a kit ring that did not oscillate.
- `func_*.tsv`: func.tsv variants, rows at tt 0.20 V, ss 0.20 V and ss 0.40 V (margin_pct_vdd
  computed from volts as bench/func/func.tcl does): `ss_function_miss` (one ss 0.20 V vector at the
  wrong level), `ss_swing_below_first`/`_last` (one ss 0.20 V vector 0.001 % of VDD inside the
  limit band: margin -0.001 %, first or last row), `ss_swing_above_first`/`_last` (margin +0.001 %),
  `tt_fails_ss_passes`, `ss_fails_tt_passes`, `ss_0v40_fails`, `no_ss_0v20` (no ss 0.20 V row),
  `no_margin_column`, `short_line` (line 5 without its last two fields), `volts_not_a_number`,
  `margin_disagrees` (margin column 5.000 against volts giving 9.981), `empty`; and
- `func_corner_vdd_disagree.tsv`: func.tsv with the ss 0.40 V row of input 0 named ss_n40C_0v20.

Added by hand (issue 7, EFLAB specification §4.4): `block_tt.txt`, `block_ss.txt` and `kit_tt.txt` end in
`tight_freq_hz` and `tight_energy_per_cycle_j` lines, the values block/sim.tcl now writes for its run
with the options tightened: the run's own frequency and energy times 1.0002 and 0.9995 (block tt),
1.0001 and 1.0003 (block ss), 0.9999 and 1.0004 (kit), so that sim.accuracy is met on the case files.
