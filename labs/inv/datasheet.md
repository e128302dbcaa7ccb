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
| XMN | sky130_fd_pr__nfet_01v8_lvt | 0.44 | 0.44 |
| XMP | sky130_fd_pr__pfet_01v8 | 0.60 | 0.15 |

Types, fingers and widths: the CoC bench's choice for the gate (reports/coc-choice.tsv; EFLAB
specification §5.6, §5.7; tests/test_choice.tcl compares the schematic and the extracted layout with it).
Channel lengths: the CoC lengths of reports/coc.tsv at 0.20 V, typical corner (column l_coc_drawn_um),
never below the type's minimum L; gate length is bounded by the kit's DRC alone (EFLAB specification
§5.1, §2.2, §3.3).

CoC against L at 0.20 V, typical corner, one curve per width (reports/coc.md, EFLAB specification §5.2):
[sky130_fd_pr__nfet_01v8_lvt](../../reports/coc-cocl-nlv.svg), [sky130_fd_pr__pfet_01v8](../../reports/coc-cocl-p18.svg).
Transient check of the CoC bench for this gate (29-stage ring at 0.20 V typical, the bench's device
pair and finger widths; reports/coc.md, §5.5): ring frequency against L, [coc-ring-inv-n.svg](../../reports/coc-ring-inv-n.svg), [coc-ring-inv-noload-n.svg](../../reports/coc-ring-inv-noload-n.svg).

## Timing and power (NLDM, Liberty files in lib/)

Table point: input slew index 3, output load index 3 (of 5 x 5). Delays 50 %-50 %, transitions 20 %-80 %.

| corner | slew idx 3 | load idx 3 | cell_rise | cell_fall | rise_transition | fall_transition | pin cap | leakage (mean; per state) | max_transition | max_capacitance |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_n40C_0v20 | 6400 us | 6.1 ff | 7.93e+03 us | 6.41e+03 us | 5.62e+03 us | 3.03e+03 us | 1.64 ff | 3.95e-05 (!A 2.53e-05; A 5.38e-05) pW | 38000 us | 25 ff |
| tt_025C_0v20 | 6.3 us | 6.7 ff | 6.09 us | 16.6 us | 4.85 us | 16.2 us | 1.71 ff | 0.356 (!A 0.0326; A 0.679) pW | 25 us | 27 ff |

Liberty files exist so far for: ss_n40C_0v20, tt_025C_0v20. The other supplies and
corners of EFLAB specification §8.7 are on the unmet list.

## Comparison with the kit

sky130_fd_sc_hd's counterpart, extracted with the same extractor and bench: reports/compare.md.
