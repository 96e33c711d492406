# Recolo logic on asap7
export PLATFORM = asap7
export DESIGN_NAME = recolo_logic
export DESIGN_NICKNAME = recolo_logic

export VERILOG_FILES = $(sort $(wildcard $(RECOLO_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RECOLO_ROOT)/flow/recolo_logic.sdc

# synthesise at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

# floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

export POST_FINAL_REPORT_TCL = $(RECOLO_ROOT)/flow/corner_slack.tcl
