# Kit comparison of the inverter (EFLAB specification, §6.3): eflab__inv_1 against its kit twin at
# every supply of §4.1 and every corner of §4.2 (read from the specification's values), with the
# simulator options of each corner from bench/lib/simopts.tcl (§4.4) and the figure of §6.4(b).
# Extracts both cells with Magic and runs the ngspice benches (compare/compare.tcl), at most 3
# ngspice runs at once, one thread each; each row's last probe, final FO4 run and ring are run
# again with the options tightened ten-fold (§4.4, row sim.accuracy).  A full run took about 4 to
# 5 minutes on the project's machine before the tightened runs, about 10 minutes with them at 2
# runs at once (issue 7; about 1100 s of ngspice time in all, half of it the tightened runs).
# `make compare` writes build/compare/ (compare.tsv, compare.md, runs.tsv, the decks and ngspice
# outputs) and build/results/compare.tsv (the row compare.eflab__inv_1 and the figure
# figure.edp.eflab__inv_1, and sim.accuracy; the report is removed first, so that a run that stops early leaves no
# earlier one for `make reports` to compare); `make compare-update` rewrites the committed reports/compare.md, which
# names the commit it was made from (commit first, then run it).
.PHONY: compare compare-update
compare:
	@rm -f $(BUILD)/compare/compare.md
	CMP_REPORT=$(BUILD)/compare/compare.md tclsh compare/compare.tcl

compare-update:
	tclsh compare/compare.tcl
