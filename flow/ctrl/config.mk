CTRL_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = dabris_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CTRL_DIR)/../../rtl/dabris_ctrl.sv
export SDC_FILE = $(CTRL_DIR)/constraint.sdc
# the platform reads the period from a plain number in the SDC, which this one doesn't have
export ABC_CLOCK_PERIOD_IN_PS = 8000

# the flow repairs only the corners it times, and hold 0.1 ns past zero
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# A core of 100.32 by 102.06 um (209 sites, 27 rows). The ring reaches 16.5 um out of it,
# so its outer edge sits 20.9 um inside the die on the sides and 21.3 um at top and bottom.
export DIE_AREA = 0 0 175.2 177.66
export CORE_AREA = 37.44 37.8 137.76 139.86

# Liberty's fanout limit of 8 binds the clock tree too, so leaves take 8 sinks at most and
# the root is buffered along its length.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(CTRL_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_DIR)/fastroute.tcl

# The fillers carry only the supply rails, so placed after routing they stay clean; decap cells
# carry Metal1 of their own, which the routes don't avoid.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# the same layout from run to run
export OR_SEED = 7

# the machine's cores are shared with other runs
export NUM_CORES = 2
