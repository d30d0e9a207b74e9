export LOGIC_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sar_trim
export DESIGN_NICKNAME = sar_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_HOME)/../rtl/sar_trim.sv
export SDC_FILE = $(LOGIC_HOME)/sar_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# the power ring needs a core of about 100 um, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.4

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing is repaired after the tree against the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export LOGIC_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(LOGIC_HOME)/post_cts.tcl

# tracks on the cells' grid
export MAKE_TRACKS = $(LOGIC_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_HOME)/fastroute.tcl

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
