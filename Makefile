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

.PHONY: all logic dac deps tb test convert burst signoff clean

all: logic dac

# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------

logic: build/sar_logic.v build/sar_logic.spice

build/sar_logic.v: rtl/sar_logic.sv flow/synth.tcl flow/dac_pair.v flow/abc.constr
	@mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/synth.log -c flow/synth.tcl

build/sar_logic.spice: build/sar_logic.v rtl/netlist_spice.py
	$(PYTHON) rtl/netlist_spice.py build/sar_logic.v $(HD_SPICE) $@

# ------------------------------------------------------------------------------
# Controller testbench, on the RTL and on the gate netlist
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

build/sar_logic_tb_gates.vvp: tb/sar_logic_tb.sv build/sar_logic.v
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ \
	    tb/sar_logic_tb.sv build/sar_logic.v $(HD_MODELS)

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

signoff: all
	signoff run signoff/zansar.toml

# ------------------------------------------------------------------------------
# Housekeeping
# ------------------------------------------------------------------------------

clean:
	rm -rf build
