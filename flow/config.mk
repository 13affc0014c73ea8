# PLL logic on sky130hd

export DESIGN_NAME = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM = sky130hd

# every SystemVerilog source except the co-simulation wrapper
export VERILOG_FILES = $(filter-out %_cosim.sv,$(sort $(wildcard $(LOGIC_ROOT)/rtl/*.sv)))
export SDC_FILE = $(LOGIC_ROOT)/flow/pll_logic.sdc
export LOGIC_SDC_FILE = $(SDC_FILE)

export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# repair and time both corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# repair after the tree in post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_ROOT)/flow/post_cts.tcl

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

export NUM_CORES = 1
