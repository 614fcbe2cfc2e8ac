# toggletx build and checks

SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR ?= /tmp
export PDK_ROOT ?= /opt/pdk

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))

XSCHEM := xschem -n -s -q -x --rcfile cells/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

CONFIG := signoff/toggletx.toml

.PHONY: all build cells test lane logic presets margins plots check clean
.PHONY: flow flow-plot

all: build

build: cells rtl

cells: $(CELL_NETLISTS)

# xschem exits 0 even when a symbol is missing, so the netlist is searched for that
build/cells/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/prim/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) $<
	@! grep -q 'IS MISSING' $@ || { echo "$@: missing symbol"; rm -f $@; exit 1; }

include flow/rtl.mk

# one worker a core, because the model's eye tests take most of a minute each
test: build rtl-test
	$(PYTHON) -m pytest -q -n $(shell nproc) tests

# Transistor lane at typical, with its eye plot. signoff sim judges every lane row at the corner
# and wire load given here in place of the row's own, so it would call the ss rows and the rows
# with doubled wires met on this run's figures. We print the bench's own figures instead, and the
# whole output only when the run fails. Without --at it would also run the lane with doubled wires.
LANE_RUN := build/signoff/toggletx.sim.lane
LANE_POINT := $(LANE_RUN)/spec/lane/tt_wirescale_1.0
lane: build
	signoff sim $(CONFIG) lane --corner tt --at wirescale=1 > build/lane.log 2>&1 || { cat build/lane.log; exit 1; }
	@echo "Lane at tt, wire load 1x, schematic ($(LANE_POINT)/command.log):"
	@grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' $(LANE_POINT)/command.log
	cp $(LANE_POINT)/eye.png doc/plots/eye_lane_tt.png

# Boost presets from the model's statistical eye at ss, written into the RTL. Not part of CI:
# the model bench at ss takes about 40 minutes.
PRESET_RUN := build/presets
presets: build
	rm -rf $(PRESET_RUN)
	signoff sim $(CONFIG) model --corner ss --out $(PRESET_RUN)
	$(PYTHON) model/preset_sweep.py $(PRESET_RUN)/spec/model/ss/model_ss.json --package rtl/tx_presets_pkg.sv

# Lane at ss against the wire-load scale, four runs side by side. Not part of CI: about 25
# minutes on 8 cores. A run that fails stays in the table as failed.
MARGIN_RUN := build/margins
MARGIN_SCALES := 1 1.5 2 3
margins: build
	rm -rf $(MARGIN_RUN)
	for scale in $(MARGIN_SCALES); do \
	  signoff sim $(CONFIG) lane --corner ss --at wirescale=$$scale -j 1 --out $(MARGIN_RUN)/$$scale \
	    > $(MARGIN_RUN).$$scale.log 2>&1 & \
	done; wait
	$(PYTHON) benches/margin_scan.py $(addprefix $(MARGIN_RUN)/,$(MARGIN_SCALES)) \
	  --table doc/margin_scan.md --plot doc/plots/margin_scan.png \
	  --about "Transistor lane at ss on the schematic, \`make margins\` on commit $$(git rev-parse --short HEAD)."

# tx_digital through the stock OpenROAD flow, and the picture of the routed block
FLOW_RUN := build/flowsim
FLOW_GDS := $(FLOW_RUN)/spec/flow/tt/run/results/asap7/tx_digital/base/6_final.gds
PYTHON_EXE ?= /opt/eda/bin/python3
flow:
	rm -rf $(FLOW_RUN)
	signoff sim $(CONFIG) flow --corner tt --out $(FLOW_RUN)

flow-plot:
	$(PYTHON_EXE) flow/plot_layout.py $(FLOW_GDS) doc/plots/tx_digital_layout.png

# Datasheet plots from a whole signoff run (RUN) and the margin scan. The calibration trace
# is the RTL's bring-up on the committed ss tables.
RUN ?= build/signoff/toggletx
TRACE_RUN := build/trace
plots: build
	cd model && $(PYTHON) plot_channel.py
	cp $(RUN)/spec/lane/ss/eye.png doc/plots/eye_lane_ss.png
	cp $(RUN)/spec/model/ss/bathtub.png doc/plots/bathtub_model_ss.png
	SIGNOFF_DIR=$(abspath $(TRACE_RUN)) $(PYTHON) benches/logic.py --codes tests/cases/calibration_tables_ss.json
	$(PYTHON) model/plot_calibration.py $(TRACE_RUN)/codes/codes.json doc/plots/calibration_trace_ss.png \
	  --title "tx_digital bring-up on the ss calibration tables"
	$(PYTHON) benches/margin_scan.py $(addprefix $(MARGIN_RUN)/,$(MARGIN_SCALES)) --plot doc/plots/margin_scan.png

# tx_digital: cocotb cases, generic synthesis and the Icarus reset test
logic:
	$(PYTHON) benches/logic.py

# signoff counts each bench run as one core and starts the runs in the order of the rows, which
# puts the lane at doubled wires, one deck of 15 minutes, behind 19 others. Every run of a group
# starts at once instead. Each simulation then waits for one of as many CPU slots as the machine
# has cores, the lanes' and the energy bench's single decks and the flow first (benches/cpu_slots.py).
SIGNOFF_JOBS := 32

check: test
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)
	@echo "signoff/pending:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

clean:
	rm -rf build
