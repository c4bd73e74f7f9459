FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM    = asap7
export DESIGN_NAME = sabspread_logic

# same files, in the same order, as the logic bench
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/, \
    mash111.sv residue.sv regs.sv seq.sv race.sv band_search.sv lock_det.sv tri_gen.sv \
    lms.sv sabspread_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SYNTHESIS AND CORNERS
# Synthesis maps to the slow cells. Timing repair and the reports see the slow and fast
# corners; the typical one is loaded only so that the final report gives power at tt.
export CORNER  = WC
export CORNERS = slow fast typ
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export TYP_LIB_FILES  = $(TC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# REPAIR
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# per-corner slack and typical power, written into the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
