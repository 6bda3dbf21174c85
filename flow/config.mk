ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = thusar_ctrl
export DESIGN_NICKNAME = thusar_ctrl
export PLATFORM = ihp-sg13g2

# NETLIST
# The flow takes the netlist of flow/synth.ys as it is, with its clock gates,
# and runs no synthesis of its own.
export VERILOG_FILES = $(ROOT)/build/synth/thusar_ctrl.v
export SYNTH_NETLIST_FILES = $(ROOT)/build/synth/thusar_ctrl.v
export SDC_FILE = $(ROOT)/flow/thusar_ctrl.sdc
export THUSAR_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ROOT)/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Small tree buffers: with sg13g2_buf_8 the clock group took 52.8 uW of the
# controller's 118.8 uW of Liberty power, with buf_2 and buf_4 32.7 of 98.2 uW.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ROOT)/flow/post_cts.tcl

# FILL
# Fill comes after detailed routing, so it gets no decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
