# Stock OpenROAD flow on the simsplit logic, sky130hd

export DESIGN_NAME     = simsplit_logic
export DESIGN_NICKNAME = simsplit_logic
export PLATFORM        = sky130hd

FLOW_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# Package first, as slang reads every file at once
export VERILOG_FILES = $(FLOW_PROJECT)/rtl/simsplit_logic_pkg.sv \
                       $(filter-out $(FLOW_PROJECT)/rtl/simsplit_logic_pkg.sv,$(wildcard $(FLOW_PROJECT)/rtl/*.sv))
export SDC_FILE      = $(FLOW_PROJECT)/flow/constraint.sdc

# Yosys read_verilog stops at the return statement of the LFSR function
export SYNTH_HDL_FRONTEND = slang

# Slow and fast Liberty, repaired together
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The flow's hold repair sees both corners in one session, so it gets a margin
# of its own on top of the derate in the SDC. Setup repair aims 0.5 ns past
# zero at each step, because the clock tree and the routed wires took up to
# 0.9 ns back from what the repair after floorplan had won.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# One site of padding on each side of every cell
# Without it the detailed router's first pass left 2,115 violations, 1,131 of
# them met1 shorts between the pins of abutting cells, and each pass took two
# to three minutes on two threads.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The flow's own IR drop analysis after the final report
# No figure reads it, so we leave it out.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Slack of each corner after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_PROJECT)/flow/corner_slack.tcl

# The platform maps every adder onto a ripple of full-adder cells, about 1 ns a
# bit at the slow corner. We leave adders to Yosys and ABC, which build them for
# delay, because the MASH's two chained 20-bit sums must fit one div_clk cycle.
export ADDER_MAP_FILE :=
