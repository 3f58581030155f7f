export DESIGN_NAME     = controller
export DESIGN_NICKNAME = controller
export PLATFORM        = ihp-sg13g2

# PROJECT_ROOT comes from scripts/flow.py and scripts/power_total.py.
export SYNTH_HDL_FRONTEND  = slang
export VERILOG_FILES       = $(addprefix $(PROJECT_ROOT)/rtl/,controller.sv calibration.sv timer.sv sequencer.sv decoder.sv)
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SDC_FILE            = $(PROJECT_ROOT)/flow/controller/constraint.sdc

# Slow and fast are both repaired, as sign-off of the logic judges both.
export CORNERS        = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Utilisation of a small block whose power ring needs room around the core.
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.70
export CORE_MARGIN      = 20

# The kit's Liberty caps fanout at 8, and that binds the clock tree's leaves too. At 10 MHz the
# stock tree of sg13g2_buf_16 and the delay buffers that balance the free leaves against the gated
# ones drew 25 uW, most of the controller's power, so the tree is built of small buffers and the
# skew is left to the hold repair.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -buf_list "sg13g2_buf_2 sg13g2_buf_4" -root_buf sg13g2_buf_4 -no_insertion_delay

# Fill cells only: the kit's decap cells break rule M1.b beside some cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

# At 10 MHz every path has tens of ns to spare, so ABC maps for area. The stock Kogge-Stone carry
# map kept ABC busy for five minutes on the multiplier; Booth recoding is smaller and maps in seconds.
export ABC_AREA = 1
export SYNTH_OPERATIONS_ARGS = -booth

# The platform's tracks miss the cells' grid, which costs the router many repair passes.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/controller/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/controller/fastroute.tcl
