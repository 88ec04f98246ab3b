# Band-select logic on ihp-sg13g2

export DESIGN_NAME = pqo_bandsel
export PLATFORM = ihp-sg13g2

# Sources
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/pqo_bandsel.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
# The flow unsets SDC_FILE before the clock tree, so post_cts.tcl reads the path under this name.
export BANDSEL_SDC = $(DESIGN_DIR)/constraint.sdc

# Liberty from the kit
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# Synthesis for area, timed at the div_clk period
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 3000

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
# Leave room between the pins on the die edge and the outer ring's via stacks
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# Clock tree
# The Liberty's fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Timing is repaired in post_cts.tcl, after the constraints are read again on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export OR_SEED = 7

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
