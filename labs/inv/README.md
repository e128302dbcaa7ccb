# Lab inv: the sub-threshold inverter `eflab__inv_1`

## Goal
Complete the starting layout `start/eflab__inv_1.mag` into an inverter Y = !A on the EFLAB
template (`template/template.md`) that the grader scores in full. The reference answer is
`eflab__inv_1.mag`; the schematic you must match is `eflab__inv_1.spice` (written by hand).

## Devices
The devices of the hand-written schematic `eflab__inv_1.spice` (W and L in um): the CoC bench's
choice for the inverter (`reports/coc-choice.tsv`, `reports/coc.md`, "Device pairs"): one finger
of each type at the width the bench chose, at that width's CoC length of `reports/coc.tsv` (0.20 V,
typical corner). The n-channel device is low-Vt: the template's LVTN band covers every cell's
n-channel band (`template/template.md`).

| device | type | W | L |
|---|---|---|---|
| XMN | sky130_fd_pr__nfet_01v8_lvt | 0.44 | 0.44 |
| XMP | sky130_fd_pr__pfet_01v8 | 0.60 | 0.15 |

## What the starting layout holds
The template frame (met1 and li1 rails with their mcon, n-well, implant and LVTN bands, the fixed
outline of 3 sites = 1.38 um), the n-channel and the p-channel device of the table above with their
gates, and the power pins. The p-channel gate is 0.15 um long, the kit's minimum, below the relaxed poly
width of 0.17 um: its poly stays gate-wide for 0.15 um below the diffusion (the neck) and in its
0.15 um end cap above it, and is 0.17 um wide beyond the neck (`template/template.md`, "Gate length
and the relaxed poly width"). Keep that shape when you join the gates: field poly you add is at
least 0.17 um wide, and poly that widens right at the diffusion edge fails poly.4.

## What you add
1. Diffusion contacts (ndiffc, pdiffc) on both sides of each gate: two cuts wherever two fit
   (EFLAB specification §3.4), every spacing and enclosure at the relaxed value of
   `template/rules.tcl` (kit value + 0.02 um, §3.3).
2. The input: a poly pad joining both gates with a polycont, and a li1 pad over it.
3. li1 wiring: n-channel source to the VGND rail, p-channel source to the VPWR rail, both drains
   to the output.
4. The pins A and Y on li1 (`port make`, class input/output). Each pin must enclose a whole mcon
   square (0.17 x 0.17 um) centred on a point of the li1 grid x = 0.23 + 0.46k, y = 0.17 + 0.34k,
   so that a router's mcon there lands on the pin's own li1: for A, the li1 pad must reach
   x 0.145..0.315 and y 2.125..2.295 around the grid point (0.23, 2.21), or another grid point's
   square. Port order: A, Y, VGND, VPWR, VNB, VPB.
5. Check that both channel lengths are the CoC lengths of `reports/coc.tsv` for their device type
   and width at 0.20 V (typical corner): the grader's `coc_length` check fails a cell drawn at
   minimum length where a longer CoC length is required.

## Grading
    EFLAB_MAG=$PWD/my/eflab__inv_1.mag EFLAB_LAB=$PWD/labs/inv \
      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc grader/grade.tcl

The grader rebuilds GDS, LEF and the extracted netlists from your .mag and prints one CHECK line per
check with its points, then SCORE. `grader/README.md` lists the checks. The starting layout, graded
as it is, fails most checks and scores below full.
