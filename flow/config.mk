# tx_digital on the asap7 platform of the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM         = asap7
export DESIGN_NAME      = tx_digital
export DESIGN_NICKNAME  = tx_digital

export VERILOG_FILES    = $(addprefix $(FLOW_DIR)/../,$(shell cat $(FLOW_DIR)/../rtl/tx_digital.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE         = $(FLOW_DIR)/tx_digital.sdc

# Adders go to ABC as plain logic. Mapped onto the kit's adder cells, the bit-error
# count of the PRBS7 checker became a ripple chain that ABC can't restructure, and
# missed setup at slow by 550 ps.
export ADDER_MAP_FILE   =

# Low-threshold cells. ser16to8 takes each word half a word clock after its launch,
# and on regular-threshold cells the word paths into it missed setup at slow by 106 ps.
export ASAP7_USE_VT     = LVT

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Timing-driven global placement aborts in the resizer's slack estimate on this block
export GPL_TIMING_DRIVEN = 0

# Synthesis on the slow corner, repair at slow and fast
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# Word clock tree, rooted after its gate
export PRE_CTS_TCL      = $(FLOW_DIR)/word_clock_tree.tcl

export SKIP_REPORT_METRICS = 1
export NUM_CORES       ?= 4
export OR_SEED          = 1
