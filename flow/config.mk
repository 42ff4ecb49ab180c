# pipe8 correction logic through the stock flow
export DESIGN_NAME = pipe8_logic
export DESIGN_NICKNAME = pipe8_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PIPE8_ROOT)/rtl/pipe8_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PIPE8_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# both timing corners repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(PIPE8_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PIPE8_ROOT)/flow/fastroute.tcl

# no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
