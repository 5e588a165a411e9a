# dormsar build
SHELL := /bin/bash
.DELETE_ON_ERROR:

BUILD := build
LOGIC := $(BUILD)/logic
CORNERS := tt ss_cold ss_hot ff_hot
JOBS := 2

export TMPDIR := /tmp

RTL := rtl/sar_logic.sv
COSIM_RTL := $(RTL) rtl/sar_cosim.sv
LOGIC_SCRIPTS := scripts/logic/sar_ports.py
TIMING := $(foreach corner,$(CORNERS),$(LOGIC)/timing/$(corner).spice)

.PHONY: all deps test sine doc layout logic flow logic-check logic-smoke logic-gates-smoke logic-bench logic-reset clean

all: deps logic layout

# Python packages for the benches, the model and the tests
deps: $(BUILD)/.deps

$(BUILD)/.deps: requirements.txt
	@mkdir -p $(BUILD)
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# Tests of the measurement code and the logic
test: deps logic
	python3 -m pytest -q tests
	$(MAKE) logic-bench logic-reset logic-smoke

# Sine record at the typical corner, with its codes and plot. signoff sim
# judges the sine bench's rows too; where one is not met, its status is
# reported and the job goes on to the plot. The job's own status is the
# record's: show_sine fails on missing or short codes.
SINE_RUN := $(BUILD)/signoff/sine

sine: deps logic layout
	signoff sim signoff/dormsar.toml sine --corner tt --out $(SINE_RUN) \
		|| echo "signoff sim: not every row of the sine bench is met or measured, see the rows above"
	python3 scripts/show_sine.py $(SINE_RUN)/spec/sine/tt

# Drawn core
LAYOUT := $(BUILD)/layout
LAYOUT_SOURCES := $(wildcard layout/*.py) circuit/core.sp circuit/preamp.sp circuit/latch.sp circuit/ready.sp circuit/delay.sp

layout: $(LAYOUT)/core.gds

$(LAYOUT)/core.gds: $(LAYOUT_SOURCES)
	@mkdir -p $(LAYOUT)
	python3 layout/core.py $@

doc/core_layout.png: $(LAYOUT)/core.gds scripts/plot_layout.py
	python3 scripts/plot_layout.py $< $@

# Datasheet curves, drawn from a whole signoff run of signoff/dormsar.toml (by default the last one
# here). The power split runs its own deck beside the power bench's tt run.
DOC_RUN := $(BUILD)/signoff/dormsar/spec

doc: deps doc/core_layout.png
	python3 scripts/block_diagram.py doc/block_diagram.png
	python3 scripts/plot_spectrum.py $(DOC_RUN)/model --plot doc/model_spectrum.png
	python3 scripts/plot_transfer.py $(DOC_RUN)/model --plot doc/model_transfer.png
	python3 scripts/plot_conversion.py $(DOC_RUN)/sine/tt --plot doc/conversion_tt.png
	python3 scripts/power_split.py $(DOC_RUN)/power/tt --plot doc/power_split.png

# Logic views
logic: $(LOGIC)/sar_cosim.so $(LOGIC)/sar_cosim.spice $(LOGIC)/sar_gates.spice $(TIMING)

# Routed logic, from the stock OpenROAD flow with its work folder in build/flow. The flow's own
# rules do not see our config, constraints and hooks, so it starts afresh whenever one changes.
# Its steps run one after another even under make -j, with NUM_CORES threads in each.
FLOW := $(BUILD)/flow
ROUTED := $(FLOW)/results/sky130hd/sar_logic/base
FLOW_SOURCES := $(RTL) $(wildcard flow/*)

flow: $(FLOW)/routed.stamp

$(FLOW)/routed.stamp: $(FLOW_SOURCES)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	rm -rf $(FLOW)
	@mkdir -p $(FLOW)
	$(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW)) \
		NUM_CORES=$(JOBS) finish > $(FLOW)/flow.log 2>&1 \
		|| { tail -n 30 $(FLOW)/flow.log >&2; echo "the flow failed, see $(FLOW)/flow.log" >&2; exit 1; }
	@test -s $(ROUTED)/6_final.v && test -s $(ROUTED)/6_final.spef
	touch $@

$(LOGIC)/timing/%.spice: $(FLOW)/routed.stamp flow/constraint.sdc scripts/logic/sta_delays.tcl
	@mkdir -p $(LOGIC)/timing
	CORNER=$* sta -no_init -exit scripts/logic/sta_delays.tcl > $(LOGIC)/timing/$*.log 2>&1 \
		|| { cat $(LOGIC)/timing/$*.log >&2; exit 1; }
	@test -s $@

# vlnggen names its library after a .v source, so with .sv sources it writes
# a bare ".so", which we rename.
$(LOGIC)/sar_cosim.so: $(COSIM_RTL)
	@mkdir -p $(LOGIC)
	rm -rf $(LOGIC)/.so $(LOGIC)/_obj_dir
	cd $(LOGIC) && ngspice vlnggen -- -j $(JOBS) --top-module sar_cosim \
		$(abspath $(COSIM_RTL)) > vlnggen.log 2>&1 < /dev/null
	@test -f $(LOGIC)/.so || { cat $(LOGIC)/vlnggen.log >&2; echo "vlnggen built no library" >&2; exit 1; }
	mv $(LOGIC)/.so $@

$(LOGIC)/sar_cosim.spice: $(LOGIC)/sar_cosim.so scripts/logic/write_cosim_spice.py $(LOGIC_SCRIPTS)
	python3 scripts/logic/write_cosim_spice.py $(LOGIC)/sar_cosim.so $@

# The routed netlist's kit cells as signoff extracts them from the kit's layouts, with junction areas
# and the cells' own capacitances. signoff's benches simulate the same netlists, since
# signoff/dormsar.toml lists each of these cells with parasitics = "c".
$(LOGIC)/cells.spice: $(FLOW)/routed.stamp signoff/dormsar.toml scripts/logic/kit_cells.py scripts/logic/write_gates_spice.py
	python3 scripts/logic/kit_cells.py $(ROUTED)/6_final.v signoff/dormsar.toml $@

$(LOGIC)/sar_gates.spice: $(FLOW)/routed.stamp $(LOGIC)/cells.spice scripts/logic/write_gates_spice.py $(LOGIC_SCRIPTS)
	python3 scripts/logic/write_gates_spice.py $(ROUTED)/6_final.v $(ROUTED)/6_final.spef $(LOGIC)/cells.spice $@

# Logic checks
logic-check: logic-bench logic-reset logic-smoke logic-gates-smoke

$(LOGIC)/bench/sar_logic_tb: $(RTL) tests/logic/sar_logic_tb.sv
	@mkdir -p $(LOGIC)/bench
	verilator --binary --timing --timescale 1ns/1ps -j $(JOBS) -Wall -Wno-fatal -Wno-BLKSEQ --Mdir $(LOGIC)/bench \
		--top-module sar_logic_tb -o sar_logic_tb tests/logic/sar_logic_tb.sv $(RTL) \
		> $(LOGIC)/bench/build.log 2>&1 || { cat $(LOGIC)/bench/build.log >&2; exit 1; }

$(LOGIC)/reset/sar_reset_tb.vvp: $(RTL) tests/logic/sar_reset_tb.sv
	@mkdir -p $(LOGIC)/reset
	iverilog -g2012 -Wall -Wno-timescale -o $@ tests/logic/sar_reset_tb.sv $(RTL)

logic-bench: $(LOGIC)/bench/sar_logic_tb
	$(LOGIC)/bench/sar_logic_tb

logic-reset: $(LOGIC)/reset/sar_reset_tb.vvp
	vvp -n $<

logic-smoke: $(LOGIC)/sar_cosim.spice $(LOGIC)/timing/tt.spice
	@mkdir -p $(LOGIC)/smoke
	python3 tests/logic/run_smoke.py tests/logic/cosim_smoke.sp $(LOGIC)/smoke/cosim

logic-gates-smoke: $(LOGIC)/sar_gates.spice
	@mkdir -p $(LOGIC)/smoke
	python3 tests/logic/run_smoke.py tests/logic/gates_smoke.sp $(LOGIC)/smoke/gates

clean:
	rm -rf $(BUILD)
