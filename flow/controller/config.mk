export DESIGN_NAME = zoom_controller
export DESIGN_NICKNAME = zoom_controller
export PLATFORM = ihp-sg13g2

# the clock gates get their cell view here, the RTL's latch body is for simulation
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/zoom_controller.sv $(PROJECT_ROOT)/flow/controller/clock_gate_cells.v
export SDC_FILE = $(PROJECT_ROOT)/flow/controller/constraint.sdc

# slow and fast corners for repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/controller/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/controller/fastroute.tcl

# no decaps in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export OR_SEED = 7
export NUM_CORES ?= 2
