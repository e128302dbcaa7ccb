# The routed block (EFLAB specification §9): place and route, merged GDS, DRC, LVS, simulation
# and the STA ring period, by block/run.tcl.  Rows go to $(RESULTS)/block.tsv; a failed gate
# makes this target fail.
.PHONY: block
block: $(TECHLEF) | check-env
	tclsh block/run.tcl $(TECHLEF) $(BUILD)/block $(RESULTS)/block.tsv


# Figures of merit of the inverter (EFLAB specification §6.4(a), §6.4(c)): the kit ring
# (block/kitring.tcl: sky130_fd_sc_hd__inv_1 as `make compare` extracted it, build/compare/net,
# 29 stages, simulated by block/sim.tcl at the typical corner) and block/figures.tcl, which reads it with the
# block's simulations (make block) and the function bench's table (make char).  Rows go to
# $(RESULTS)/figures.tsv; the target fails when a figure could not be computed (a computed
# miss is on the unmet list, not a failure).  Then block/report.tcl writes the block's report from
# block.tsv, figures.tsv and the simulation decks to $(BUILD)/block/block.md (the twin that
# `make reports` compares with reports/block.md); `make block-update` copies it to reports/.
.PHONY: figures block-update
figures: | check-env
	@rc=0; tclsh block/kitring.tcl $(BUILD)/figures/kitring $(BUILD)/compare/net || rc=1; \
	EFLAB_BUILD=$(BUILD) tclsh block/figures.tcl -out $(RESULTS)/figures.tsv || rc=1; \
	EFLAB_BUILD=$(BUILD) tclsh block/report.tcl -results $(RESULTS) -out $(BUILD)/block/block.md || rc=1; \
	exit $$rc

block-update:
	cp $(BUILD)/block/block.md reports/block.md
