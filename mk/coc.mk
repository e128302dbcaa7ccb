# The CoC bench (EFLAB specification §5): single devices (bench/coc/coc.tcl), device pairs
# (ring.tcl -phase pairs), stacks of the chosen pair's types (stack.tcl), the transient check
# (ring.tcl -phase transient), then the report (report.tcl), each ngspice run
# one thread in its own folder under build/coc, at most 2 at once.  Rows coc.* go to
# $(RESULTS)/coc.tsv; a failed step makes this target fail and leaves no rows (the rows stay unmet)
# and no report build/coc/coc.md (the twin `make reports` compares with reports/coc.md).
# `make coc-update` copies the report, its tables and plots to reports/ (run `make coc` first).
COC      := $(BUILD)/coc
COC_JOBS ?= 2
.PHONY: coc coc-update
coc: | check-env
	@rm -f $(RESULTS)/coc.tsv $(COC)/coc.md
	tclsh bench/coc/coc.tcl -out $(COC) -j $(COC_JOBS)
	tclsh bench/coc/ring.tcl -phase pairs -out $(COC) -j $(COC_JOBS)
	tclsh bench/coc/stack.tcl -out $(COC) -j $(COC_JOBS)
	tclsh bench/coc/ring.tcl -phase transient -out $(COC) -j $(COC_JOBS)
	tclsh bench/coc/report.tcl -out $(COC)
	@mkdir -p $(RESULTS) && cp $(COC)/results.tsv $(RESULTS)/coc.tsv

coc-update:
	cp $(COC)/coc.md reports/coc.md
	cp $(COC)/coc.tsv reports/coc.tsv
	for t in stack pairs choice review transient tsweep; do cp $(COC)/$$t.tsv reports/coc-$$t.tsv; done
	rm -f reports/coc-*.svg; cp $(COC)/coc-*.svg reports/
