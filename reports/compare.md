# Kit comparison: inverter (EFLAB specification, §6.3)

Command: `make compare`

commit: 84b38b9

Extraction (the same Magic commands for both cells: `extract style ngspice()`, `extract all`, `ext2spice lvs`, `ext2spice cthresh 0`, with the kit magicrc): eflab__inv_1 from labs/inv/eflab__inv_1.mag (sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.44; sky130_fd_pr__pfet_01v8 w=0.6 l=0.15); sky130_fd_sc_hd__inv_1 from `gds read` of the kit's sky130_fd_sc_hd GDS at run time (sky130_fd_pr__nfet_01v8 w=0.65 l=0.15; sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15), and again from the kit .mag with its GDS pointer properties removed: the two kit netlists list the same devices and capacitors. Area: FIXED_BBOX of each .mag (the kit's equals its LEF SIZE).

Bench, at each supply (0.20, 0.40, 0.60 V) and corner (typical (tt 25 C), slow (ss -40 C), fast (ff 125 C)); simulator options below. FO4 = ideal source -> driver (same cell, loaded by the DUT and 3 more copies) -> DUT (own supply) -> 4 copies. tpLH/tpHL: DUT input 50 % to DUT output 50 %. Energy per transition = VDD x supply charge of the DUT over one full input cycle (2 transitions, from a settled state to the same state) / 2, at the half-period shown (k x the larger |delay|, k = 20, raised x4 until every half-period end is within 1 % VDD of the DC level and 5 % + abstol of the DC current; source edges the larger |delay| / 50, from the delays of the run before, the run made again until its delays agree with those within 10 %); dynamic = the same less the DUT's DC current over each half. Leakage: VDD x supply current of one copy with its input at 0 / at VDD (DC). Every supply current and charge (leakage, the DUT's DC currents, its currents at the end of each half, the cycle's charge, the ring's charge) is read on the ground side, through a 0 V source between the cells' VGND and VNB and ground: in a settled state, and over a full cycle or whole periods, what enters by VPWR and VPB leaves by VGND and VNB. Read through the source at VDD, a current carries the round-off of potentials near VDD through the models' 50 ohm body resistors: about 1e-18 A at 0.20 V in a DC reading (the kit inverter's slow-corner leakage with its input high, 1.7e-20 A on the ground side, read 1.7e-18 to 2.9e-18 A at VDD), and the charge of 8 periods of the kit ring at the slow corner and 0.40 V moved 22 % between transient abstol 1e-19 and 1e-21 read at VDD, 0.03 % read on the ground side. Ring: 29 copies on one supply, run until rising crossing 11 of one node; frequency over 8 periods from rising crossing 3 of one node on; energy per cycle = VDD x supply charge over those periods / 8. "no swing": the cell's DC output levels do not pass VDD/2 (the final and ring runs are then not made).

Simulator options per corner (bench/lib/simopts.tcl; EFLAB specification §4.4): the DC sweep (leakage, DC levels and DC currents) runs with the dc set, the transients with the tran set (a smaller abstol stopped transients at an input edge). The run checks that every current a figure of the table rests on (the leakage copy's DC supply current at each input state; the FO4 DUT's DC supply currents, on which the energies' settling check and DC part rest, and its mean supply current over the integrated cycle; the ring's mean supply current over the counted periods) is at least 100 x the abstol of its analysis and at least 100 x gmin x VDD, and fails otherwise. The current nearest that limit at each corner, in this run:

| corner | dc options | tran options | current nearest the limit | current / abstol |
|---|---|---|---|---|
| typical (tt 25 C) | gmin=1e-21 abstol=1e-20 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear | gmin=1e-19 abstol=1e-18 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear | 17.17 fA (sky130_fd_sc_hd__inv_1, 0.20 V, e_cycle_j: FO4 DUT mean supply current over the cycle (tran)) | 1.717e+04 |
| slow (ss -40 C) | gmin=1e-24 abstol=1e-23 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear | gmin=1e-18 abstol=1e-18 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear | 480.9 aA (sky130_fd_sc_hd__inv_1, 0.40 V, e_cycle_j: FO4 DUT mean supply current over the cycle (tran)) | 480.9 |
| fast (ff 125 C) | gmin=1e-19 abstol=1e-18 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear | gmin=1e-18 abstol=1e-17 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear | 62.45 pA (sky130_fd_sc_hd__inv_1, 0.20 V, e_cycle_j: FO4 DUT mean supply current over the cycle (tran)) | 6.245e+06 |

| cell | corner | VDD | area | tpLH | tpHL | energy/transition (cycle/2) | dynamic energy/transition | half-period | leakage avg (in=0 / in=1) | 29-stage ring | ring energy/cycle |
|---|---|---|---|---|---|---|---|---|---|---|---|
| eflab__inv_1 | typical (tt 25 C) | 0.20 V | 7.0380 um² (1.380 x 5.100) | 9.117 us | 17.5 us | 286 aJ | 161.2 aJ | 350 us | 355.7 fW (32.59 fW / 678.8 fW) | 3.416 kHz | 6.372 fJ |
| sky130_fd_sc_hd__inv_1 | typical (tt 25 C) | 0.20 V | 3.7536 um² (1.380 x 2.720) | 4.564 ms | 1.941 ms | 313.5 aJ | 175.8 aJ | 91.3 ms | 1.503 fW (2.736 fW / 270.3 aW) | 12.16 Hz | 7.544 fJ |
| eflab__inv_1 | typical (tt 25 C) | 0.40 V | 7.0380 um² (1.380 x 5.100) | 304.5 ns | 418.7 ns | 700.5 aJ | 691.2 aJ | 8.37 us | 1.11 pW (72.23 fW / 2.148 pW) | 131.9 kHz | 14.77 fJ |
| sky130_fd_sc_hd__inv_1 | typical (tt 25 C) | 0.40 V | 3.7536 um² (1.380 x 2.720) | 18.76 us | 22.5 us | 711 aJ | 709 aJ | 450 us | 4.532 fW (8.407 fW / 656.1 aW) | 2.006 kHz | 16.53 fJ |
| eflab__inv_1 | typical (tt 25 C) | 0.60 V | 7.0380 um² (1.380 x 5.100) | 19.87 ns | 27.64 ns | 1.693 fJ | 1.692 fJ | 552 ns | 2.547 pW (118 fW / 4.976 pW) | 2.037 MHz | 34.99 fJ |
| sky130_fd_sc_hd__inv_1 | typical (tt 25 C) | 0.60 V | 3.7536 um² (1.380 x 2.720) | 204.2 ns | 289.4 ns | 1.63 fJ | 1.63 fJ | 5.78 us | 9.421 fW (17.66 fW / 1.182 fW) | 170.5 kHz | 37.65 fJ |
| eflab__inv_1 | slow (ss -40 C) | 0.20 V | 7.0380 um² (1.380 x 5.100) | 6.387 ms | 7.506 ms | 162.9 aJ | 157 aJ | 150 ms | 39.53 aW (25.3 aW / 53.76 aW) | 6.61 Hz | 3.547 fJ |
| sky130_fd_sc_hd__inv_1 | slow (ss -40 C) | 0.20 V | 3.7536 um² (1.380 x 2.720) | no swing | no swing | no swing | no swing | no swing | 331.1 zW (658.8 zW / 3.454 zW) | no swing | no swing |
| eflab__inv_1 | slow (ss -40 C) | 0.40 V | 7.0380 um² (1.380 x 5.100) | 36.88 us | 48.49 us | 645.2 aJ | 645.1 aJ | 970 us | 116.6 aW (57.96 aW / 175.2 aW) | 1.081 kHz | 13.71 fJ |
| sky130_fd_sc_hd__inv_1 | slow (ss -40 C) | 0.40 V | 3.7536 um² (1.380 x 2.720) | 186.2 ms | 81.38 ms | 715.7 aJ | 709.9 aJ | 3.72 s | 1.551 aW (3.094 aW / 7.152 zW) | 300.7 mHz | 16.49 fJ |
| eflab__inv_1 | slow (ss -40 C) | 0.60 V | 7.0380 um² (1.380 x 5.100) | 1.256 us | 1.423 us | 1.559 fJ | 1.559 fJ | 28.4 us | 259.7 aW (97.63 aW / 421.7 aW) | 35.25 kHz | 32.18 fJ |
| sky130_fd_sc_hd__inv_1 | slow (ss -40 C) | 0.60 V | 3.7536 um² (1.380 x 2.720) | 117.7 us | 129 us | 1.591 fJ | 1.591 fJ | 2.58 ms | 3.486 aW (6.961 aW / 11.23 zW) | 328.2 Hz | 36.86 fJ |
| eflab__inv_1 | fast (ff 125 C) | 0.20 V | 7.0380 um² (1.380 x 5.100) | -679.7 ns | 793.8 ns | 7.451 fJ | 107.6 aJ | 15.9 us | 431.9 pW (13.93 pW / 850 pW) | 343.1 kHz | 41.47 fJ |
| sky130_fd_sc_hd__inv_1 | fast (ff 125 C) | 0.20 V | 3.7536 um² (1.380 x 2.720) | 951 ns | 2.354 us | 585.8 aJ | 177.3 aJ | 46.9 us | 8.511 pW (4.201 pW / 12.82 pW) | 24.15 kHz | 14.39 fJ |
| eflab__inv_1 | fast (ff 125 C) | 0.40 V | 7.0380 um² (1.380 x 5.100) | 8.26 ns | 13.28 ns | 1.153 fJ | 788.2 aJ | 266 ns | 1.37 nW (30.06 pW / 2.71 nW) | 4.471 MHz | 24.93 fJ |
| sky130_fd_sc_hd__inv_1 | fast (ff 125 C) | 0.40 V | 3.7536 um² (1.380 x 2.720) | 76.93 ns | 75.43 ns | 802.5 aJ | 764.3 aJ | 1.54 us | 24.8 pW (11.2 pW / 38.39 pW) | 557.8 kHz | 18.52 fJ |
| eflab__inv_1 | fast (ff 125 C) | 0.60 V | 7.0380 um² (1.380 x 5.100) | 1.41 ns | 1.928 ns | 2.022 fJ | 1.915 fJ | 38.6 ns | 2.77 nW (47.92 pW / 5.493 nW) | 29.09 MHz | 42.11 fJ |
| sky130_fd_sc_hd__inv_1 | fast (ff 125 C) | 0.60 V | 3.7536 um² (1.380 x 2.720) | 4.936 ns | 4.91 ns | 1.826 fJ | 1.821 fJ | 98.7 ns | 51.44 pW (21.38 pW / 81.49 pW) | 9.04 MHz | 41.28 fJ |

Figure of EFLAB specification §6.4(b), `figure.edp.eflab__inv_1`: **met**. eflab__inv_1 against sky130_fd_sc_hd__inv_1 at 0.20 V, typical corner: EDP ratio 0.003735 (limit 0.01; mean FO4 delay x energy per transition: 1.331e-05 s x 2.86e-16 J = 3.807e-21 Js against 0.003252 s x 3.135e-16 J = 1.02e-18 Js); with the dynamic energy the ratio is 0.003754; area ratio 1.875 (limit 2: 7.038 um2 against 3.754 um2)

- sky130_fd_sc_hd__inv_1 at slow, 0.20 V: no swing (a measured result): DC output 0.0833599 V with input low and 1.26048e-07 V with input high (VDD/2 = 0.10 V).
- eflab__inv_1 at fast, 0.20 V: a negative 50 %-50 % delay was measured (the output crosses VDD/2 before the input does on that edge).
- Accuracy (EFLAB specification §4.4), met: 138 figures of the table (leak_in0_w, leak_in1_w, tplh_s, tphl_s, e_cycle_j, e_dyn_j, ring_f_hz, ring_e_cycle_j) re-run with gmin, abstol, chgtol and vntol of both analyses tightened 10-fold: worst change sky130_fd_sc_hd__inv_1,slow,0.40 ring_e_cycle_j: 1.64915e-14 -> 1.64757e-14 (0.096 % of itself), limit 1.0 % (EFLAB specification §4.4) (build/compare/accuracy.tsv).
- Netlists, decks and ngspice outputs of a run: build/compare/ (`make compare`).

Row `compare.eflab__inv_1`: **met**. every supply (0.20, 0.40, 0.60 V) at every corner (typical (tt 25 C), slow (ss -40 C), fast (ff 125 C)) run for eflab__inv_1 and sky130_fd_sc_hd__inv_1 (18 rows in compare.tsv); no swing: sky130_fd_sc_hd__inv_1 at slow, 0.20 V
