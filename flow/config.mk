PAVLEAK_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
PAVLEAK_ROOT := $(abspath $(PAVLEAK_FLOW)/..)

# DESIGN
export DESIGN_NAME = pavleak_logic
export DESIGN_NICKNAME = pavleak_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PAVLEAK_ROOT)/rtl/pavleak_logic.sv \
                       $(PAVLEAK_ROOT)/rtl/pavleak_seq.sv \
                       $(PAVLEAK_ROOT)/rtl/pavleak_burst.sv
export SDC_FILE = $(PAVLEAK_FLOW)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The kit's power ring needs a core of about 100 um with 20 um of die around it.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130

# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get pitches of 0.48 um in x
# and 0.42 um in y. The global router takes 30 % off each layer's capacity.
export MAKE_TRACKS = $(PAVLEAK_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(PAVLEAK_FLOW)/fastroute.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# REPORTS
export POST_FINAL_REPORT_TCL = $(PAVLEAK_FLOW)/corners.tcl

# FILL
# Decap cells break rule M1.b in the kit's DRC, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
