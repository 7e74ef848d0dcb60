# brume_ctrl through the stock ORFS flow on ASAP7
export PLATFORM    = asap7
export DESIGN_NAME = brume_ctrl
export DESIGN_NICKNAME = brume_ctrl

export VERILOG_FILES = $(BRUME_ROOT)/rtl/brume_ctrl.sv
export SDC_FILE      = $(BRUME_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow corner, repair at both
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20
# leave room for the step from global to detailed routing
export SETUP_SLACK_MARGIN = 50

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.6

# Nothing the flow script prints comes from the stage metrics or the IR drop
# analysis, so both are left out.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Global routing has already found the access points, so the detailed router
# takes them from the database instead of repeating the search. These
# arguments replace the stock ones, keeping their iteration limit and leaving
# out the intermediate DRC reports.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -no_pin_access
