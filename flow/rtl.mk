# ser16to8: Icarus test, synthesis onto ASAP7 cells and transistor netlist

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
ASAP7_LIB_DIR ?= /opt/orfs/flow/platforms/asap7/lib/NLDM
ASAP7_CELL_NETLIST ?= $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_R.sp
ASAP7_VERILOG_DIR ?= /opt/orfs/flow/platforms/asap7/verilog/stdcell
RTL_BUILD := build/rtl

# Every kit parasitic resistor is under 60 ohm, so the cells keep their
# capacitance only. This runs three times faster and moves the d delay by 1 ps.
# Capacitors left in parallel are then merged.
RTL_SHORT_BELOW := 1000

.PHONY: rtl rtl-test rtl-bench

rtl: $(RTL_BUILD)/ser16to8.sp $(RTL_BUILD)/asap7_cells.sp

$(RTL_BUILD)/ser16to8_syn.v: rtl/ser16to8.sv flow/synth_ser16to8.tcl
	@mkdir -p $(@D)
	ASAP7_LIB_DIR=$(ASAP7_LIB_DIR) RTL_BUILD_DIR=$(RTL_BUILD) \
		yosys -q -l $(RTL_BUILD)/synth.log -c flow/synth_ser16to8.tcl

$(RTL_BUILD)/ser16to8.sp $(RTL_BUILD)/asap7_cells.sp &: $(RTL_BUILD)/ser16to8_syn.v \
		flow/verilog_to_spice.py spice/word_launch.sp
	$(PYTHON) flow/verilog_to_spice.py $< --kit $(ASAP7_CELL_NETLIST) \
		--out $(RTL_BUILD)/ser16to8.sp --cells-out $(RTL_BUILD)/asap7_cells.sp \
		--deck spice/word_launch.sp --short-below $(RTL_SHORT_BELOW) --merge-capacitors

# The testbench runs on the RTL and again on the synthesised netlist
rtl-test: rtl/ser16to8.sv tests/ser16to8_tb.sv $(RTL_BUILD)/ser16to8_syn.v
	iverilog -g2012 -Wall -Wno-timescale -o $(RTL_BUILD)/ser16to8_tb.vvp tests/ser16to8_tb.sv rtl/ser16to8.sv
	vvp -n $(RTL_BUILD)/ser16to8_tb.vvp
	iverilog -g2012 -Wno-timescale -o $(RTL_BUILD)/ser16to8_gate_tb.vvp tests/ser16to8_tb.sv \
		$(RTL_BUILD)/ser16to8_syn.v $(wildcard $(ASAP7_VERILOG_DIR)/asap7sc7p5t_*_RVT_TT_*.v) 2>/dev/null
	vvp -n $(RTL_BUILD)/ser16to8_gate_tb.vvp
	$(PYTHON) -m pytest -q tests/test_verilog_to_spice.py

# Transistor bench of the synthesised block at the corners of the locked limits
rtl-bench: rtl
	signoff sim signoff/toggletx.toml ser16to8_tb --corner tt,ss,ff -j 2 --out $(RTL_BUILD)/bench
