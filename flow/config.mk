# ============================================================================
# config.mk          Stock-flow settings of the control logic
# ============================================================================
# GS_ROOT is the project's root, which flow/run_flow.py passes to make.

export DESIGN_NAME     = gs_ctrl
export DESIGN_NICKNAME = gs_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(addprefix $(GS_ROOT)/rtl/,gs_accum.sv gs_regs.sv gs_seq.sv gs_band_search.sv \
                       gs_lock_det.sv gs_lms.sv gs_bwcal.sv gs_ctrl.sv)
export SDC_FILE      = $(GS_ROOT)/flow/gs_ctrl.sdc

# slack and power at each corner, after the final report
export POST_FINAL_REPORT_TCL = $(GS_ROOT)/flow/corner_report.tcl

# The machine's Yosys has read_slang built in.
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The flow repairs and reports both corners in one session. The kit's views
# stop at 100 C and have none at 1.71 V or 1.89 V, so ss at 100 C and
# 1.60 V, and ff at -40 C and 1.95 V serve, the lower supply standing in
# for the missing 25 degrees.

SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

# The floorplan reads this file and keeps its layer capacities in the
# database, so a change takes effect only in a run from the floorplan on.
export FASTROUTE_TCL = $(GS_ROOT)/flow/fastroute.tcl

export EQUIVALENCE_CHECK = 0

# Adders are mapped from gates, not onto the kit's full-adder cells, whose
# sum outputs take about 1 ns at the slow corner.
export ADDER_MAP_FILE :=
