# krelog sequencer on sky130hd

export DESIGN_NAME     = krelog_seq
export DESIGN_NICKNAME = krelog_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(KRELOG_ROOT)/rtl/krelog_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(KRELOG_ROOT)/flow/krelog_seq.sdc

# Slow and fast corners
# Slow is the kit's ss view at -40 C and 1.60 V, below the block's 1.7 V floor.
# Fast is ff at 100 C and 1.95 V, next to the ff_hot corner.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
export CORE_MARGIN      = 4

export NUM_CORES = 2

# Skip the final images
export POST_FINAL_REPORT_TCL = $(KRELOG_ROOT)/flow/final_report_exit.tcl
