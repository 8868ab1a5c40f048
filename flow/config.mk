# ---------------------------------------------------------------------------
# config.mk   ORFS design configuration of picket_counter on sky130hd
# ---------------------------------------------------------------------------

# run.sh passes the project root; the paths below count from it.
export PICKET_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = picket_counter
export PLATFORM    = sky130hd

# The stock Yosys reader takes the RTL as it is (always_ff, logic, int
# parameters, size casts). WINDOW_LOG2 keeps its default of 12, the
# product build.
export VERILOG_FILES = $(PICKET_ROOT)/rtl/picket_counter.sv
export SDC_FILE      = $(PICKET_ROOT)/flow/picket_counter.sdc

# ABC's target is the fastest clock, 80 ns. Left to itself, ORFS would take
# the SDC's first -period, in ns, as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 80000

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# Synthesis maps on the platform's typical Liberty; every OpenROAD step
# repairs and reports at both the slow and the fast corner.

SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repair aims 0.2 ns above zero, room for sign-off's own extraction.
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Floor plan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100

# conb_1 keeps one free site on each side at every legalisation.
export PRE_DETAIL_PLACE_TCL             = $(PICKET_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PICKET_ROOT)/flow/padding.tcl
export PRE_CTS_TCL                      = $(PICKET_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(PICKET_ROOT)/flow/padding.tcl

# ---------------------------------------------------------------------------
# Final report
# ---------------------------------------------------------------------------
# Worst setup and hold slack of each corner, written beside 6_finish.rpt.

export POST_FINAL_REPORT_TCL = $(PICKET_ROOT)/flow/corners.tcl
