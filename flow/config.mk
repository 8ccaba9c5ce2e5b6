export DESIGN_NAME = cal_sequencer
export DESIGN_NICKNAME = cal_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(REGCPA_ROOT)/rtl/cal_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(REGCPA_ROOT)/flow/constraint.sdc

# both corners, so repair sees the slow setup and the fast hold paths
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# the power rings need about 30 um between core and die
export DIE_AREA = 0 0 120 120
export CORE_AREA = 30 30 90 90
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's own tracks miss the cell grid
export MAKE_TRACKS = $(REGCPA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(REGCPA_ROOT)/flow/fastroute.tcl

# decap cells placed before detailed routing break it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export HOLD_SLACK_MARGIN = 0.2

# SDC_FILE is unset by the later stages
export REGCPA_SDC = $(SDC_FILE)
export POST_GLOBAL_ROUTE_TCL = $(REGCPA_ROOT)/flow/post_grt.tcl
