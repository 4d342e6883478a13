# anisig sequencer on the stock ORFS flow

ORFS_DESIGN_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
ANISIG_ROOT := $(abspath $(ORFS_DESIGN_DIR)/../..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ANISIG_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(ORFS_DESIGN_DIR)/constraint.sdc

# kit Liberty at the ends of the VDDL range
# 1.08 V slow and 1.32 V fast are the only libraries of the kit at those supplies.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# floorplan
# The platform's power ring sits 17.5 um outside the core, so the die is much larger than the logic.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# hold repair margin at the fast corner
export HOLD_SLACK_MARGIN = 0.1

# routing on the cells' own grid
export MAKE_TRACKS = $(ORFS_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(ORFS_DESIGN_DIR)/fastroute.tcl

# fill without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
