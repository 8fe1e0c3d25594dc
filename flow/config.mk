FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = mertx_logic
export DESIGN_NICKNAME = mertx_logic
export PLATFORM = sky130hd

# model/mertx/flow.py passes VERILOG_FILES in the order of model/mertx/logicsim.py
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE := $(FLOW_DIR)/mertx_logic.sdc
export MERTX_SDC := $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Yosys's own abc pass stays in, and the platform's adder cells stay out. Without the pass the
# serial-bus and loop enables came out as or3b and or4 chains (worst setup -0.81 ns at the slow
# corner), and with the adder cells the strobe counters became half-adder ripple chains.
export SYNTH_ARGS =
export ADDER_MAP_FILE =

# Four-high PMOS stacks are the slowest arcs at the slow corner (an or4b_1 took 1.5 ns on the loop's
# worst path), so the 4-input OR and NOR family stays out and abc builds those terms from smaller gates.
# The platform appends its own list to this one.
export DONT_USE_CELLS = $(foreach cell,or4 or4b or4bb nor4 nor4b nor4bb o41a o41ai a2111o a2111oi,sky130_fd_sc_hd__$(cell)_*)

# Sign-off corners. The kit's ss views nearest the lane's 1.71 V floor without going above it are at
# 1.60 V, where the -40 C view is the slower of the two (worst setup -0.81 ns against -0.25 ns at
# 100 C, both read on one routed design). Its ff views nearest 1.89 V without going below it are at
# 1.95 V, where -40 C leaves the least hold slack (0.108 ns against 0.132 ns at 100 C).
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# the tree changes every port budget, so repair waits until the SDC is read again over the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL := $(FLOW_DIR)/post_cts.tcl

export OR_SEED = 7
