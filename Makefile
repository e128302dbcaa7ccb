# EFLAB: build, grade and test.  `make grade` is the main job on its default (the inv lab's
# reference cell); `make test` builds every view and report the tests read, runs the tests and
# prints the unmet list.  Parts of the build live in mk/*.mk.
SHELL   := /bin/bash
ROOT    := $(abspath .)
BUILD   ?= $(ROOT)/build
RESULTS := $(BUILD)/results
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    = magic -dnull -noconsole -rcfile $(MAGICRC)
TECHLEF := $(BUILD)/tech/eflab15t.tlef
LAB     ?= inv
CELL    ?= eflab__inv_1

.PHONY: grade test techlef build-all unmet clean check-env
.DEFAULT_GOAL := grade

check-env:
	@for v in PDK_ROOT PYTHON_EXE; do [ -n "$${!v}" ] || { echo "$$v is not set" >&2; exit 1; }; done

techlef: $(TECHLEF)
$(TECHLEF): template/techlef.tcl template/template.tcl | check-env
	tclsh template/techlef.tcl $@

# Grade the reference layout of LAB (default: the inv lab), printing CHECK lines and SCORE.
grade: $(TECHLEF)
	EFLAB_MAG=labs/$(LAB)/$(CELL).mag EFLAB_LAB=labs/$(LAB) EFLAB_REFERENCE=1 \
	  EFLAB_OUT=$(BUILD)/grade/$(CELL) EFLAB_RESULTS=$(RESULTS)/grade-$(CELL).tsv \
	  $(MAGIC) grader/grade.tcl </dev/null

include $(sort $(wildcard mk/*.mk))

# The order of EFLAB specification §12.1: the central cells (every cell graded, the lab cells and
# their starting layouts), then the routed block; no sequential cell exists yet; then the rest
# (characterisation reports, the kit comparison, the inverter's figures of merit of §6.4 read
# from the block, char and kit-ring runs, the CoC bench), and last the check of the committed
# reports (reports/*.md, labs/*/datasheet.md) against the twins those steps regenerated, every
# figure within the Liberty tolerance of §8.5 (scripts/reports.tcl, mk/reports.mk).  make runs
# prerequisites in this order.
build-all: grade-all block char compare figures coc reports

# Every gate runs even when an earlier one fails (make -k); CI fails on any failure, after the
# tests have run and the unmet list has been printed.
test:
	@rm -rf $(RESULTS); mkdir -p $(RESULTS); \
	rc=0; $(MAKE) -k build-all || rc=1; \
	tclsh tests/run.tcl || rc=1; \
	tclsh scripts/unmet.tcl $(RESULTS) || rc=1; \
	exit $$rc

unmet:
	tclsh scripts/unmet.tcl $(RESULTS)

clean:
	rm -rf $(BUILD)
