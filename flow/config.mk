# ============================================================================
# config.mk  ORFS configuration of klaro_ctrl on ihp-sg13g2
# ============================================================================
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME   = klaro_ctrl
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/klaro_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/klaro_ctrl.sdc

# The platform's OPENROAD_CLKGATE becomes the kit's sg13g2_lgcp_1 only with
# this define. Without it the map file passes the clock straight through, and
# every gated flop runs at the full clk rate with no warning.
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# The power ring needs a core of about 100 um, 20 um inside the die.
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cells' grid (0.48 um across, 0.42 um up).
# run.sh writes both files into the work folder.
export MAKE_TRACKS   = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty limits every net to a fanout of 8, clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Every tree here drives at most 14 sinks on a 110 um core, so the smallest
# buffers serve. A buf_4 leaf on clk drew 2 uW of its own at 50 MHz, and a
# dummy load on a clk leaf 0.6 uW, so no dummy loads are placed.
export CTS_BUF_LIST     = sg13g2_buf_1 sg13g2_buf_2

# The tree builder splits each gated clock into a branch for the clock gate
# and one for the registers, then pads the free clk branch with delay buffers
# to match the gate's branch. That chain of ten buf_4 ran at 50 MHz and drew
# 22 uW. No split is made with -no_insertion_delay, and hold repair covers the
# skew instead (-delay_buffer_derate 0 is accepted but has no effect). CTS_ARGS
# replaces all of the flow's own arguments, which are repeated here.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                  -buf_list "$(CTS_BUF_LIST)" -no_insertion_delay \
                  -dont_use_dummy_load

# ----------------------------------------------------------------------------
# Finishing
# ----------------------------------------------------------------------------
# Decap cells break rule M1.b of the kit's deck, so only fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
