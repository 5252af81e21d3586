export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/sequencer.sdc
export SEQUENCER_SDC = $(SDC_FILE)

# LIBRARIES
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# FLOORPLAN
# The stock power ring needs a core of about 100 um, so the die is far larger than the logic.
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130
export PLACE_DENSITY = 0.5
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 also binds the tree's leaves and root.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
# The tree has 29 sinks and draws a third of the power, so it is built from small buffers.
export CTS_BUF_LIST      = sg13g2_buf_1 sg13g2_buf_2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(PROJECT_ROOT)/flow/post_cts.tcl

# REPAIR
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# FINISH
# Decap cells break rule M1.b, so the gaps get fill cells alone.
export USE_FILL   = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
