SEQUENCER_RTL := rtl/sequencer.sv
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

build/sequencer.vvp: $(SEQUENCER_RTL) rtl/sequencer_cosim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $^

build/sequencer_cells.spice build/sequencer_cells.v &: $(SEQUENCER_RTL) scripts/synth_sequencer.tcl
	@mkdir -p build
	yosys -q -l build/sequencer_synth.log -c scripts/synth_sequencer.tcl

# self-check on the RTL and on the synthesised netlist
build/sequencer_tb.vvp: $(SEQUENCER_RTL) tests/seq/sequencer_tb.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s sequencer_tb -o $@ $^

build/sequencer_cells_tb.vvp: build/sequencer_cells.v tests/seq/sequencer_tb.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -DDUT=sequencer_cells -s sequencer_tb -o $@ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $^

# vvp -N turns the $stop that ends a failing run into exit code 1
.PHONY: test-seq
test-seq: build/sequencer_tb.vvp build/sequencer_cells_tb.vvp
	vvp -N build/sequencer_tb.vvp
	vvp -N build/sequencer_cells_tb.vvp

# the command benches of signoff/angdor.toml, by hand; each prints its figures
.PHONY: seq-test seq-reset flow flow-tools
seq-test:
	bash tests/seq/seq_test.sh

seq-reset:
	bash tests/seq/seq_reset.sh

flow: flow-tools
	bash flow/run.sh

FLOW_HOME ?= /opt/orfs/flow

flow-tools:
	@for tool in openroad yosys klayout tclsh python3 time; do \
	  env sh -c "command -v $$tool" >/dev/null || { echo "flow: $$tool is not installed" >&2; exit 1; }; \
	done
	@test -f $(FLOW_HOME)/Makefile -a -d $(FLOW_HOME)/platforms/sky130hd || \
	  { echo "flow: no OpenROAD-flow-scripts with sky130hd under $(FLOW_HOME)" >&2; exit 1; }
