# ------------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of sar_logic
# ------------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT     := $(patsubst %/,%,$(dir $(FLOW_DIR)))
HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export PLATFORM    = sky130hd

# The flow starts from the project's Yosys netlist instead of its own
# synthesis, because only that netlist keeps each DAC line pair on one dfrbp
# flop (Q and Q_N switch together) and the drive strengths chosen for the
# analog loads.
export SYNTH_NETLIST_FILES = $(ROOT)/build/sar_logic.v
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is gone by clock tree synthesis, so the hook finds it here
export SAR_LOGIC_SDC = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Slowest and fastest views for 1.62 to 1.98 V and -40 to 125 C. The kit has
# none above 100 C or 1.95 V, and none at 1.62 V. At 1.60 V the cold view is
# slower than the 100 C one (temperature inversion), and on the routed block
# it left less setup slack. Of the 1.95 V views the cold one left less hold
# slack.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# Outputs stay on the flops that synthesis sized for the analog loads
export BUFFER_PORTS_ARGS = -inputs

# conb_1 beside some cells breaks the kit's npc.2 rule, so every legalisation
# pads it by one site
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# ------------------------------------------------------------------------------
# Clock tree and routing
# ------------------------------------------------------------------------------

# The tree is built on CLK alone, from the smallest clock buffers and without
# dummy loads, because every buffer on it toggles at 16 MHz. It stops at the
# clock gates, which drive their two to ten flops directly, and does not
# balance their insertion delay, which had put eight delay buffers on CLK.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -buf_list sky130_fd_sc_hd__clkbuf_2 -dont_use_dummy_load \
                  -no_insertion_delay -clk_nets CLK

# Timing is repaired after the tree by post_cts.tcl, against the reloaded SDC
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

export OR_SEED  = 1
export USE_FILL = 1
