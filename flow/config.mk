ANIDI_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = anidi_logic
export PLATFORM    = sky130hd

# design sources
export VERILOG_FILES = $(addprefix $(ANIDI_ROOT)/rtl/,anidi_logic.sv weight_estimator.sv output_adder.sv sar_sequencer.sv lfsr16.sv)
export VERILOG_INCLUDE_DIRS = $(ANIDI_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ANIDI_ROOT)/flow/anidi_logic.sdc

# the flow unsets SDC_FILE before POST_CTS_TCL runs, so the path is kept under a second name
export LOGIC_SDC = $(SDC_FILE)

# timing corners
# The slow view is ss at 1.60 V and -40 C, below the 1.71 V minimum and at the cold end, where these
# cells are slowest. Both fast views are at 1.95 V, above the 1.89 V maximum. ff_n40C_1v95 is used
# because its registers switch faster and it gave the lower hold slack, and -40 C is inside the range.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# synthesis
# the SDC is in ns while ABC takes its target in ps
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 62500

# floorplan and placement
export CORE_UTILIZATION = 40

# with the default 1 um margin the met3 pins on the die edge were placed against the via stack of the
# last met4 strap and left spacing violations that detailed routing could not clear
export CORE_MARGIN = 4

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ANIDI_ROOT)/flow/post_cts.tcl

# runs beside the spice benches in CI
export NUM_CORES = 2
