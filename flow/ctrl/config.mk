export CTRL_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export RTL_DIR  := $(abspath $(CTRL_DIR)/../../rtl)

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/ctrl_pkg.sv $(RTL_DIR)/ctrl.sv
export SDC_FILE      = $(CTRL_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.15

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
export IO_CONSTRAINTS   = $(CTRL_DIR)/io.tcl

# tracks on the cells' own grid, which routes in a third of the time
export MAKE_TRACKS   = $(CTRL_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_DIR)/fastroute.tcl

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# decap cells break M1.b, so fill alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
export ABC_CLOCK_PERIOD_IN_PS = 50000
