# Datasheet: `eflab__inv_1`

Written by `tclsh scripts/datasheet.tcl` from the committed views (lib/, reports/coc.tsv, the
schematic); `tests/test_labs.tcl` regenerates it and compares. Do not edit by hand.

## Function

| output | function of |
|---|---|
| Y | `!A` (A) |

## Footprint

- Size: 1.380 um x 5.100 um (3 sites of SITE eflab15t), area 7.038 um2.
- Pins: A, Y, VGND, VPWR, VNB, VPB; signal pins on li1, rails on met1 (template/template.md).

## Devices (hand-written schematic)

| device | type | W (um) | L (um) |
|---|---|---|---|
| XMN | sky130_fd_pr__nfet_01v8 | 0.84 | 0.415 |
| XMP | sky130_fd_pr__pfet_01v8 | 0.44 | 0.15 |

Channel lengths: the CoC lengths of reports/coc.tsv at 0.20 V, typical corner (column l_coc_drawn_um),
never below the type's minimum L; gate length is bounded by the kit's DRC alone (EFLAB specification
§5.1, §2.2, §3.3).

CoC against L at 0.20 V, typical corner, one curve per width (reports/coc.md, EFLAB specification §5.2):
[sky130_fd_pr__nfet_01v8](../../reports/coc-cocl-n18.svg), [sky130_fd_pr__pfet_01v8](../../reports/coc-cocl-p18.svg).
Transient check of the CoC bench for this gate (29-stage ring at 0.20 V typical, the bench's device
pair and finger widths; reports/coc.md, §5.5): ring frequency against L, [coc-ring-inv-n.svg](../../reports/coc-ring-inv-n.svg), [coc-ring-inv-noload-n.svg](../../reports/coc-ring-inv-noload-n.svg).

## Timing and power (NLDM, Liberty files in lib/)

Table point: input slew index 3, output load index 3 (of 5 x 5). Delays 50 %-50 %, transitions 20 %-80 %.

| corner | slew idx 3 | load idx 3 | cell_rise | cell_fall | rise_transition | fall_transition | pin cap | leakage (mean; per state) | max_transition | max_capacitance |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_n40C_0v20 | 31000 us | 9.3 ff | 3.22e+04 us | 3.61e+04 us | 1.82e+04 us | 2.17e+04 us | 2.39 ff | 1.76e-05 (!A 1.5e-05; A 2.01e-05) pW | 150000 us | 37 ff |
| tt_025C_0v20 | 58 us | 9.5 ff | 20.4 us | 146 us | 30.2 us | 150 us | 2.43 ff | 0.226 (!A 0.0119; A 0.439) pW | 1100 us | 38 ff |

Liberty files exist so far for: ss_n40C_0v20, tt_025C_0v20. The other supplies and
corners of EFLAB specification §8.7 are on the unmet list.

## Comparison with the kit

sky130_fd_sc_hd's counterpart, extracted with the same extractor and bench: reports/compare.md.
