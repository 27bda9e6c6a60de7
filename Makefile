SIGNOFF ?= signoff
CONFIG := signoff/angdor.toml
SWEEP_RUNS := build/signoff/angdor.sim.sweep/spec/sweep

.PHONY: all test test-meas test-seq test-combiner sweep signoff results clean layout lumped plot

all: build/sequencer.vvp build/sequencer_cells.spice layout lumped

include mk/sequencer.mk
include mk/layout.mk
include mk/model.mk
include mk/datasheet.mk

test: all test-meas test-seq test-combiner

test-meas:
	tclsh tests/all.tcl

test-combiner:
	@mkdir -p build
	tclsh design/combiner.tcl > build/combiner.spice
	cmp build/combiner.spice circuit/combiner.spice

sweep: all
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) sweep --corner tt --samples 0 > build/sweep.log 2>&1; true
	tclsh scripts/sweep_verdict.tcl build/sweep.log signoff/pending $(SWEEP_RUNS) tt

signoff: all
	$(SIGNOFF) run $(CONFIG)

results:
	tclsh scripts/results_table.tcl build/signoff/angdor/spec/values.csv

clean:
	rm -rf build spec
