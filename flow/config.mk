# Stock OpenROAD flow for the product logic on sky130hd (run by scripts/flow.py)
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = pll_digital
export DESIGN_NICKNAME = plumb_edge
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/, frac_accumulator.sv loop_filter.sv fine_sdm.sv lms_dtc.sv \
                         lock_detect.sv pll_top.sv regs.sv band_search.sv sequencer.sv pll_digital.sv)
export SDC_FILE    = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_ARGS  = -noabc

# Timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Timing repair after the tree is built, in flow/post_cts.tcl, which reads the SDC again under a name of our own
# because SDC_FILE is unset by then
export SKIP_CTS_REPAIR_TIMING = 1
# The repair after global routing stopped with GRT-0232 in its incremental routes on a layout that the first
# global route had left at 27 % usage with no overflow, so timing is repaired once, after the tree.
export SKIP_INCREMENTAL_REPAIR = 1
export POST_CTS_TCL   = $(PROJECT_ROOT)/flow/post_cts.tcl
export LOGIC_SDC_FILE = $(SDC_FILE)

# Slack of each corner, added to the final report
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl

# threads of each step
export NUM_CORES ?= 4
