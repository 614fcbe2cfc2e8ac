# ser16to8: Icarus test, synthesis onto ASAP7 cells and transistor netlist

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
ASAP7_LIB_DIR ?= /opt/orfs/flow/platforms/asap7/lib/NLDM
ASAP7_CELL_NETLIST ?= $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_R.sp
ASAP7_VERILOG_DIR ?= /opt/orfs/flow/platforms/asap7/verilog/stdcell
RTL_BUILD := build/rtl

# Every kit parasitic resistor is under 60 ohm, so the cells keep their
# capacitance only. This runs three times faster and moves the d delay by 1 ps.
RTL_SHORT_BELOW := 1000
RTL_CORNERS := tt ss ff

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
		--deck spice/word_launch.sp --short-below $(RTL_SHORT_BELOW)

# The testbench runs on the RTL and again on the synthesised netlist
rtl-test: rtl/ser16to8.sv tests/ser16to8_tb.sv $(RTL_BUILD)/ser16to8_syn.v
	iverilog -g2012 -Wall -Wno-timescale -o $(RTL_BUILD)/ser16to8_tb.vvp tests/ser16to8_tb.sv rtl/ser16to8.sv
	vvp -n $(RTL_BUILD)/ser16to8_tb.vvp
	iverilog -g2012 -Wno-timescale -o $(RTL_BUILD)/ser16to8_gate_tb.vvp tests/ser16to8_tb.sv \
		$(RTL_BUILD)/ser16to8_syn.v $(wildcard $(ASAP7_VERILOG_DIR)/asap7sc7p5t_*_RVT_TT_*.v) 2>/dev/null
	vvp -n $(RTL_BUILD)/ser16to8_gate_tb.vvp
	$(PYTHON) -m pytest -q tests/test_verilog_to_spice.py

# Transistor bench of the synthesised block at each corner, in its own folder
rtl-bench: $(patsubst %,$(RTL_BUILD)/bench/ser16to8_tb_%.log,$(RTL_CORNERS))

# Model file, vdd, temperature, rscale and cscale
RTL_CORNER_tt := TT 0.7 25 1
RTL_CORNER_ss := SS 0.665 100 1.15
RTL_CORNER_ff := FF 0.735 0 0.85

$(RTL_BUILD)/bench/ser16to8_tb_%.log: benches/cells/ser16to8_tb.sp spice/word_launch.sp \
		$(RTL_BUILD)/ser16to8.sp $(RTL_BUILD)/asap7_cells.sp
	@mkdir -p $(@D)
	printf 'set num_threads=1\nosdi %s\n' $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi > $(@D)/.spiceinit
	printf '%s\n' '* ser16to8 bench at $*' \
		'.include $(PDK_ROOT)/asap7/models/ngspice/7nm_$(word 1,$(RTL_CORNER_$*)).pm' \
		'.param vdd=$(word 2,$(RTL_CORNER_$*)) rscale=$(word 4,$(RTL_CORNER_$*)) cscale=$(word 4,$(RTL_CORNER_$*))' \
		'.param cwire=0.15f wirescale=1' \
		'.temp $(word 3,$(RTL_CORNER_$*))' \
		'.include $(abspath benches/cells/ser16to8_tb.sp)' > $(@D)/ser16to8_tb_$*.sp
	cd $(@D) && ngspice -b ser16to8_tb_$*.sp > ser16to8_tb_$*.out 2>&1
	grep -E '^(delay_min_ps|delay_max_ps|latency_ps|order_errors) ' $(@D)/ser16to8_tb_$*.out > $@.tmp
	cat $@.tmp
	@test $$(wc -l < $@.tmp) -eq 4 || { echo "$@: bench did not finish"; exit 1; }
	@awk '$$1 == "order_errors" && $$3 != 0 { exit 1 }' $@.tmp || { echo "$@: half-words out of order"; exit 1; }
	mv $@.tmp $@
