# toggletx build and checks

SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR ?= /tmp

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))

XSCHEM := xschem -n -s -q -x --rcfile cells/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all cells check lane clean

all: cells

cells: $(CELL_NETLISTS)

# xschem exits 0 even when a symbol is missing, so the netlist is searched for that
build/cells/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/prim/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) $<
	@! grep -q 'IS MISSING' $@ || { echo "$@: missing symbol"; rm -f $@; exit 1; }

clean:
	rm -rf build
