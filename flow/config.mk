export DESIGN_NAME = nevka_logic
export PLATFORM = sky130hd

ROOT := $(realpath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(sort $(wildcard $(ROOT)/rtl/*.sv))
$(if $(VERILOG_FILES),,$(error no SystemVerilog in $(ROOT)/rtl))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ROOT)/flow/nevka_logic.sdc

# corners beyond the macro's 1.7 to 1.9 V and 0 to 85 C on both sides
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
# room between cells for the router's pin access
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing repair
export HOLD_SLACK_MARGIN = 0.1

# the SDC counts the tester's budgets from the registers' mean clock arrival, so it is read again once the
# tree is built, and timing is repaired after that instead of inside the tree step
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ROOT)/flow/post_cts.tcl
export NEVKA_SDC = $(SDC_FILE)

# one access point a pin is enough at this density, and it halves the router's time
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -min_access_points 1
