# chebbiref_seq through the kit's stock ORFS flow on sky130hd (sky130_fd_sc_hd).
# Run by benches/flow.py (make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=build/flow).
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = chebbiref_seq
export DESIGN_NICKNAME = chebbiref_seq
export PLATFORM = sky130hd

# The RTL's default SETTLE (96) is the product: no top-level parameter is overridden. The slang
# front end defines SYNTHESIS, which makes the RTL place the kit's clock gate cell
# sky130_fd_sc_hd__dlclkp_1 in place of the latch and AND it simulates.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ROOT_DIR)/rtl/chebbiref_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The stock flow repairs the corners it is given: slow ss -40 C 1.44 V (below the part's 1.5 V
# supply) and fast ff -40 C 1.95 V (the supply's top). Synthesis maps with the platform's typical
# view (LIB_FILES); 1000 ns leave it no timing to chase.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan: about 130 cells after synthesis (38 flops, one clock gate); 30 % utilisation leaves
# the router room and keeps the block under 0.005 mm2. A placement density a little above it
# spreads the cells.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# Hold is repaired with 100 ps to spare at both corners; setup has 1000 ns of period.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0
export TNS_END_PERCENT = 100

# Timing repair after the clock tree runs in post_cts.tcl, with the SDC read again on the built
# tree (the stock step would keep the ideal-clock I/O budget). The flow erases SDC_FILE before
# that step, so the path travels as CHEBBIREF_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CHEBBIREF_SDC = $(FLOW_DIR)/constraint.sdc

# Two threads (the machine is shared).
export NUM_CORES = 2

# Tie cell padding before every legalisation (padding.tcl), and the count of unrouted nets in the
# final design written to the reports (unrouted.tcl).
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/unrouted.tcl

# Clock tree: only the gated clock gets a tree. The port clk drives three pins, the clock gate and
# TRIG's two synchroniser flops, which run in run mode; a stock tree on it (clkbuf_8 cells, delay
# buffers and dummy loads that balance those flops against the gate's delay) never stops and held
# 0.73 uA of run-mode current at ff -40 C 1.95 V (the design notes, "Re-decision"). At 1 MHz a
# skew of a few hundred ps costs nothing in setup, and hold is repaired after the tree, so the tree
# on gclk is built from clkbuf_2 cells without insertion-delay balancing or dummy loads.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load -root_buf sky130_fd_sc_hd__clkbuf_2 -buf_list sky130_fd_sc_hd__clkbuf_2 -clk_nets gclk
