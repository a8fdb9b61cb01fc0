FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM         = asap7
export DESIGN_NAME      = ks_ctrl
export DESIGN_NICKNAME  = ks_ctrl

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ks_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/ks_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# timing repair
# LVT cells let repair speed up the re-search's next-trial arithmetic, which misses
# setup at the slow corner by 44 ps with RVT alone.
export ASAP7_USE_VT       = RVT LVT
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN  = 20

# floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.6
