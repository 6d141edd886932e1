# pdd_ctrl through the stock OpenROAD flow on sky130hd.
# flow/run.sh runs $(FLOW_HOME)/Makefile with DESIGN_CONFIG pointing here and the
# work folder in build/flow, so nothing of the flow's output lands in the sources.

FLOW_SRC := $(realpath $(dir $(DESIGN_CONFIG)))
PROJECT  := $(realpath $(FLOW_SRC)/..)

export DESIGN_NAME     = pdd_ctrl
export DESIGN_NICKNAME = pdd_ctrl
export PLATFORM        = sky130hd

# SystemVerilog (typedef enum, always_ff, generate blocks) goes through Yosys's slang frontend.
export VERILOG_FILES      = $(PROJECT)/rtl/pdd_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SRC)/constraint.sdc

# The stock flow repairs the corners it is given: slow for setup, fast for hold.
# ss at -40 C and 1.60 V is slower than ss at 100 C, and ff at -40 C and 1.95 V faster
# than ff at 100 C; both bracket the product's 1.62 to 1.98 V and -20 to 85 C.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Setup and hold are repaired 0.1 ns past zero, so that flow/run.sh's reading of the
# routed block, one corner at a time, keeps a positive slack.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# A controller of 83 registers and about 300 gates: a loose core so that the power grid,
# the pins and the repair buffers all fit without congestion.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Left to itself the tree builder put nine clkbuf_16 on 83 registers in a 120 um block,
# about a third of the controller's power; clkbuf_4 drives them with 10 ns of setup slack
# to spare and cuts the tree's power by a third (doc/notes/controller-power.md).
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# One seed, and no more than four threads on a shared machine.
export OR_SEED   = 7
export NUM_CORES = $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
