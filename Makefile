# ------------------------------------------------------------------------------
# Makefile   build and checks of zansar
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
YOSYS    ?= yosys
IVERILOG ?= iverilog
VVP      ?= vvp

HD_LIBREF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_SPICE  := $(HD_LIBREF)/spice/sky130_fd_sc_hd.spice
HD_MODELS := $(HD_LIBREF)/verilog/primitives.v $(HD_LIBREF)/verilog/sky130_fd_sc_hd.v

export PDK_ROOT

.PHONY: all logic kit dac deps tb test convert burst spectrum crossings plots datasheet signoff clean

all: logic dac build/gds/comparator.gds

# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------

logic: build/sar_logic.v build/flow/sar_logic.v build/sar_logic.spice kit

build/sar_logic.v: rtl/sar_logic.sv flow/synth.tcl flow/dac_pair.v flow/clock_gate.v flow/abc.constr
	@mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/synth.log -c flow/synth.tcl

# The converter runs simulate the routed netlist, its nets loaded with their
# routed wires and its kit cells extracted from their layouts
build/sar_logic.spice build/kit_cells.toml: build/flow/sar_logic.v build/sar_logic.wires rtl/netlist_spice.py
	$(PYTHON) rtl/netlist_spice.py build/flow/sar_logic.v $(HD_SPICE) build/sar_logic.spice \
	    --wires build/sar_logic.wires --kit-cells build/kit_cells.toml

# signoff/kit_cells.toml is committed, because the sign-off reads it, and the
# sign-off's library must list the same cells
kit: build/kit_cells.toml
	cmp build/kit_cells.toml signoff/kit_cells.toml
	$(PYTHON) rtl/netlist_spice.py build/flow/sar_logic.v $(HD_SPICE) build/sar_logic_check.spice \
	    --wires build/sar_logic.wires --library signoff/zansar.toml

build/sar_logic.wires: build/flow/sar_logic.v flow/wire_caps.tcl
	WIRE_LIBERTY=$(HD_LIBREF)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
	WIRE_ODB=$(FLOW_RESULTS)/6_final.odb WIRE_SPEF=$(FLOW_RESULTS)/6_final.spef \
	WIRE_OUT=$@ openroad -exit -no_init -no_splash flow/wire_caps.tcl

# ------------------------------------------------------------------------------
# Controller through the stock OpenROAD flow
# ------------------------------------------------------------------------------

FLOW_RESULTS := build/flow/results/sky130hd/sar_logic/base
FLOW_SOURCES := flow/run.sh flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/padding.tcl

.PHONY: flow
flow: build/flow/sar_logic.v

build/flow/sar_logic.v: build/sar_logic.v $(FLOW_SOURCES)
	flow/run.sh

# ------------------------------------------------------------------------------
# Comparator layout
# ------------------------------------------------------------------------------

PYTHON_EXE ?= /opt/eda/bin/python

build/gds/comparator.gds: layout/comparator.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/comparator.py $@

# ------------------------------------------------------------------------------
# Controller testbench, on the RTL and on the routed netlist
# ------------------------------------------------------------------------------

tb: build/sar_logic_tb_rtl.vvp build/sar_logic_tb_gates.vvp
	$(VVP) -n build/sar_logic_tb_rtl.vvp > build/sar_logic_tb_rtl.log; \
	    status=$$?; cat build/sar_logic_tb_rtl.log; test $$status -eq 0
	grep -q '^PASS' build/sar_logic_tb_rtl.log
	$(VVP) -n build/sar_logic_tb_gates.vvp > build/sar_logic_tb_gates.log; \
	    status=$$?; cat build/sar_logic_tb_gates.log; test $$status -eq 0
	grep -q '^PASS' build/sar_logic_tb_gates.log

build/sar_logic_tb_rtl.vvp: tb/sar_logic_tb.sv rtl/sar_logic.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ tb/sar_logic_tb.sv rtl/sar_logic.sv

build/sar_logic_tb_gates.vvp: tb/sar_logic_tb.sv build/flow/sar_logic.v
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ \
	    tb/sar_logic_tb.sv build/flow/sar_logic.v $(HD_MODELS)

# ------------------------------------------------------------------------------
# DAC netlist, committed beside its generator
# ------------------------------------------------------------------------------

dac: build/dac.spice
	cmp build/dac.spice cells/dac.spice

build/dac.spice: cells/make_dac.py
	@mkdir -p build
	$(PYTHON) cells/make_dac.py $@

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

test: deps all tb
	$(PYTHON) -m pytest -q tests

convert: deps all
	signoff sim signoff/zansar.toml adc_fast --corner tt

burst: all
	signoff sim signoff/zansar.toml adc_burst --corner tt

# coherent sine on transistors in eight decks side by side, beside the model
spectrum: deps all
	signoff sim signoff/zansar.toml adc_spectrum --corner tt --out build/spectrum
	$(PYTHON) -m zansar.transistor_spectrum --plot build/spectrum/spec/adc_spectrum/tt doc/transistor_spectrum.png

# comparator delay against overdrive, for the documents
plots: deps all
	$(PYTHON) -m zansar.delay_plot doc/comparator_delay.png
	$(PYTHON_EXE) layout/plot_layout.py build/gds/comparator.gds doc/comparator_layout.png

# datasheet curves from the last `make signoff` or CI run
datasheet: deps
	$(PYTHON) -m zansar.datasheet build/signoff/zansar --out doc

# comparator and switch benches where the passives cross the transistors, outside CI
crossings: deps all
	$(PYTHON) -m zansar.crossings doc/crossings.md

signoff: all
	signoff run signoff/zansar.toml

# ------------------------------------------------------------------------------
# Housekeeping
# ------------------------------------------------------------------------------

clean:
	rm -rf build
