# Sequencer flow settings for ihp-sg13g2

FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_FOLDER := $(abspath $(FLOW_FOLDER)/..)
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME = lna_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_FOLDER)/rtl/lna_seq.sv
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Liberty, slow and fast corners from the kit
# The platform keeps an older revision of the same files; the kit's are the
# ones that the rest of the project simulates against.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan
# The stock power grid puts TopMetal1 straps 75.6 um apart, so the core must
# be wider than about 76 um although the cells need far less. The corners
# sit on the site grid (0.48 um) and the row grid (3.78 um).
export DIE_AREA = 0 0 116 116
export CORE_AREA = 18.24 18.9 98.4 98.28
export MAKE_TRACKS = $(FLOW_FOLDER)/tracks.tcl

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
