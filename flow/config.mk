export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = sky130hd

export FLOW_DIR      := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export VERILOG_FILES  = $(FLOW_DIR)/../rtl/pll_ctrl_pkg.sv $(FLOW_DIR)/../rtl/pll_ctrl.sv
export SDC_FILE       = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at both ends of the kit, each repaired
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
# room between the top row's supply vias and the pins on the die's edge
export CORE_MARGIN      = 4

# a222oi_1's B1 and B2 left the router a met1 spacing fault it could not clear
export DONT_USE_CELLS += sky130_fd_sc_hd__a222oi_1

# tie cells padded before every legalisation
export PRE_DETAIL_PLACE_TCL  = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL           = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(FLOW_DIR)/padding.tcl

# the router reuses the pin access that global routing computed and saved, where it would compute
# it again. DETAILED_ROUTE_ARGS replaces the stock arguments, so they are repeated. Should antenna
# repair after routing ever insert diodes, the router's next pass stops with DRT-0218, because the
# new diodes get no pin access: drop -no_pin_access then.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# the final report's per-corner slack, clocks and derates
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl

export NUM_CORES = 2
