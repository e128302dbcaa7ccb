# Kit comparison: inverter (EFLAB specification, §6.3)

Command: `make compare`

commit: fb86129

Extraction (the same Magic commands for both cells: `extract style ngspice()`, `extract all`, `ext2spice lvs`, `ext2spice cthresh 0`, with the kit magicrc): eflab__inv_1 from labs/inv/eflab__inv_1.mag (sky130_fd_pr__nfet_01v8 w=0.84 l=0.415; sky130_fd_pr__pfet_01v8 w=0.44 l=0.15); sky130_fd_sc_hd__inv_1 from `gds read` of the kit's sky130_fd_sc_hd GDS at run time (sky130_fd_pr__nfet_01v8 w=0.65 l=0.15; sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15), and again from the kit .mag with its GDS pointer properties removed: the two kit netlists list the same devices and capacitors. Area: FIXED_BBOX of each .mag (the kit's equals its LEF SIZE).

Bench (0.20 V; ngspice options gmin=1e-18 abstol=1e-17 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear): FO4 = ideal source (edges h/1000 long) -> driver (same cell, loaded by the DUT and 3 more copies) -> DUT (own supply) -> 4 copies. tpLH/tpHL: DUT input 50 % to DUT output 50 %. Energy per transition = VDD x supply charge of the DUT over one full input cycle (2 transitions) / 2, at the half-period shown (k x the larger |delay|, k = 20, raised x4 until every half-period end is within 1 % VDD of the DC level and 5 % + abstol of the DC current); dynamic = the same less the DUT's DC current over each half. Leakage: VDD x supply current of one copy with its input at 0 / at VDD (DC). Ring: 29 copies, frequency over 8 periods from rising crossing 3 of one node on. "no swing": the cell's DC output levels do not pass VDD/2 (the final and ring runs are then not made).

| cell | corner | area | tpLH | tpHL | energy/transition (cycle/2) | dynamic energy/transition | half-period | leakage avg (in=0 / in=1) | 29-stage ring |
|---|---|---|---|---|---|---|---|---|---|
| eflab__inv_1 | typical (tt 25 C, 0.20 V) | 7.0380 um² (1.380 x 5.100) | 1.943 us | 124.7 us | 773.7 aJ | 209.1 aJ | 2.49 ms | 225.7 fW (11.94 fW / 439.5 fW) | 669.3 Hz |
| sky130_fd_sc_hd__inv_1 | typical (tt 25 C, 0.20 V) | 3.7536 um² (1.380 x 2.720) | 4.563 ms | 1.941 ms | 313.3 aJ | 175.7 aJ | 91.2 ms | 1.504 fW (2.737 fW / 271.1 aW) | 12.16 Hz |
| eflab__inv_1 | slow (ss -40 C, 0.20 V) | 7.0380 um² (1.380 x 5.100) | 26.8 ms | 27.87 ms | 216.2 aJ | 206.2 aJ | 558 ms | 17.69 aW¹ (15.27 aW¹ / 20.12 aW) | 1.677 Hz |
| sky130_fd_sc_hd__inv_1 | slow (ss -40 C, 0.20 V) | 3.7536 um² (1.380 x 2.720) | no swing | no swing | no swing | no swing | no swing | 0.6939 aW¹ (1.041 aW¹ / 0.3469 aW¹) | no swing |

¹ supply current below 10 x the simulator's abstol (1e-17 A): the simulator resolves it to about abstol only.

- sky130_fd_sc_hd__inv_1 at slow: DC output 0.0840584 V with input low and 1.58597e-06 V with input high (VDD/2 = 0.1 V).
- Netlists, decks and ngspice outputs of a run: build/compare/ (`make compare`).

Not done (row compare.eflab__inv_1 stays unmet): 0.40 V and 0.60 V supplies and the fast corner (ff 125 C) not yet run
