# ==============================================================================
#  Makefile
#  Build, test and bench targets of the PLL
# ==============================================================================

PYTHON  ?= python3
CORNER  ?= tt
WIRE    ?=
BLOCKS  := pfd cp cp_enable offset alf ring ring_start ring_bands band_dac outbuf div cmp bias vpre

OSDI    := build/osdi/ulualf_vco.osdi build/osdi/ulualf_model.osdi
KIT     := build/kit/asap7_cells.spice
RTL     := $(sort $(wildcard rtl/*.sv))
COSIM   := build/rtl/ulualf_ctrl.vvp

.PHONY: build test tables signoff margins loop cycles model oscillator logic-bench model-loop loop-model plots crossings start-offset clean lint cosim logic flow sta layout-png $(addprefix bench-,$(BLOCKS))

# ---- build ----------------------------------------------------------------------
build: $(OSDI) $(KIT) $(COSIM)

build/osdi/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

$(KIT): ulualf/kitcells.py
	$(PYTHON) -m ulualf.kitcells --out $@

# ---- tests ----------------------------------------------------------------------
test: build
	$(PYTHON) -m pytest -q tests

# ---- device tables (committed CSVs) ---------------------------------------------
tables: build
	$(PYTHON) -m ulualf.tables

# ---- block benches, one corner ------------------------------------------------------
$(addprefix bench-,$(BLOCKS)): bench-%: build
	$(PYTHON) -m ulualf.blockbench $* --corner $(CORNER) $(if $(WIRE),--wire $(WIRE))

# ---- loop benches, one corner ---------------------------------------------------
loop cycles model oscillator: build
	$(PYTHON) -m ulualf.benches $@ --corner $(CORNER)

logic-bench: build
	$(PYTHON) -m ulualf.benches logic

model-loop: build
	$(PYTHON) -m ulualf.benches loop --corner $(CORNER) --behavioural all

# The model's part of the loop bench alone, against the run that the loop bench
# left in build/benches/loop/$(CORNER)
loop-model: build
	$(PYTHON) -m ulualf.benches loop --corner $(CORNER) --model-only

# ---- crossings of the ranges, outside sign-off -----------------------------------
# Every block bench and the oscillator bench at each crossing point, two at once;
# failures are kept in the table.
crossings: build
	$(PYTHON) -m ulualf.crossings --jobs 2 --command oscillator

# Review R7: the loop at ss from its lock voltage and 3 mV above it, about an hour
# of CPU in all; the move of the residual phase error against the model's.
start-offset: build
	$(PYTHON) -m ulualf.start_offset --corner ss --offset-mv 3

plots: build
	$(PYTHON) -m ulualf.plots
	$(PYTHON) -m ulualf.plots --tuning

# ---- control logic ----------------------------------------------------------------
# Lint fails on any Verilator warning and synthesis on any Yosys warning. ABC's
# own note that a network is combinational is not a Yosys warning.
lint:
	verilator --lint-only -Wall --top-module ulualf_ctrl $(RTL)
	verilator --lint-only -Wall --top-module ulualf_ctrl_cosim model/ulualf_ctrl_cosim.sv $(RTL)
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log \
	    -p "read_slang $(RTL) --top ulualf_ctrl; synth -top ulualf_ctrl; check -assert; tee -q -o build/rtl/synth_stat.txt stat"
	@! grep -n "^Warning" build/rtl/synth.log
	@grep -m1 -E "^ +[0-9]+ cells$$" build/rtl/synth_stat.txt

cosim: $(COSIM)

$(COSIM): model/ulualf_ctrl_cosim.sv $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ model/ulualf_ctrl_cosim.sv $(RTL)

logic:
	$(PYTHON) -m ulualf.logic unit
	$(PYTHON) -m ulualf.logic trim
	$(PYTHON) -m ulualf.logic reset

# ---- flow -------------------------------------------------------------------------
# The stock OpenROAD flow through routing, and the picture of the routed logic
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT     := build/flow/results/asap7/ulualf_ctrl/base/6_final.gds

flow:
	rm -rf build/flow
	flow/run

layout-png:
	$(PYTHON_EXE) flow/layout_png.py $(LAYOUT) doc/ctrl_layout.png

# Synthesis and static timing of the unrouted netlist at the slow and fast
# corners, under a minute
sta:
	$(PYTHON) -m ulualf.sta

# ---- sign-off -------------------------------------------------------------------
signoff: build
	signoff run signoff/ulualf.toml

# Table of every binding row's margin at wire = 1 and 2, from the last sign-off run
margins:
	$(PYTHON) -m ulualf.margins --run "$(RUN)"

clean:
	rm -rf build
