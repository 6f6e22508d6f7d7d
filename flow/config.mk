# ----------------------------------------------------------------------------
# config.mk   pd_seq through the stock flow on sky130hd
# ----------------------------------------------------------------------------
FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_TOP := $(abspath $(FLOW_SOURCE)/..)
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ----------------------------------------------------------------------------------
export DESIGN_NAME        = pd_seq
export DESIGN_NICKNAME    = pd_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_TOP)/rtl/pd_seq.sv
export SDC_FILE           = $(FLOW_SOURCE)/pd_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ---------------------------------------------------------------------------------
# Slowest and fastest kit views at the macro's supplies: ss at 1.60 V and 100 C covers
# ss_cold, ff at 1.95 V and -40 C is the quicker of the two fast views for hold.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan -------------------------------------------------------------------------------
# Fixed areas, because a dozen cells at a utilisation target give a die narrower than the
# met4 and met5 strap pitch of the platform's grid.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.35

# ---- repair ----------------------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---- reports ---------------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corner_slack.tcl
