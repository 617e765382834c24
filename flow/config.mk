FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130_HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = soalo_logic
export PLATFORM = sky130hd

# sources
ifeq ($(strip $(SOALO_RTL)),)
  $(error SOALO_RTL must list the logic's sources)
endif
export VERILOG_FILES = $(SOALO_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export SOALO_SDC = $(SDC_FILE)

# corners: the kit's slow and fast Liberty, and the typical one for power
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SOALO_TYPICAL_LIB = $(SKY130_HD_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# synthesis
# It maps onto the slow corner, which binds. The kit's full adders make ripple carries (the
# modulator's chained accumulators took 20 ns at the slow corner), and its majority cell is the
# slowest carry gate there, so ABC builds the adders from other gates.
override export LIB_FILES = $(SLOW_LIB_FILES)
export ADDER_MAP_FILE :=
export DONT_USE_CELLS = sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4
# the stock rule would read the SDC's period in ns as ps
export ABC_CLOCK_PERIOD_IN_PS = 10000

# floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.62
export OR_SEED = 7

# timing repair, after the tree with port budgets measured on it
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl

# tie cells padded before every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/padding.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/antennas.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/detail_route.tcl
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 -no_pin_access

# no metal fill, stage metrics or grid drop analysis, which no figure reads
export USE_FILL = 0
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
