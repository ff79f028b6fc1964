export DESIGN_NAME = elm_block
export PLATFORM = ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export PLATFORM_DIR = $(PROJECT_ROOT)/build/platform/ihp-sg13g2
export WORK_HOME = $(PROJECT_ROOT)/build/block/flow

# LIBRARY
# Only our views are loaded. The kit's cells sit on 3.78 um CoreSite rows, so none of them may be placed, inserted or used as a tie or filler.
ELM_VIEWS = $(PLATFORM_DIR)/elm_shield
export SC_LEF = $(ELM_VIEWS)/ElmSite.lef
export ADDITIONAL_LEFS = $(filter-out $(SC_LEF),$(wildcard $(ELM_VIEWS)/*.lef))
export LIB_FILES = $(wildcard $(ELM_VIEWS)/*.lib)
export GDS_FILES = $(wildcard $(ELM_VIEWS)/*.gds)
# The flow's own lyt takes the map from FLOW_HOME, so the copy's map with the die area on 189/0 is named here.
export GDS_LAYER_MAP = $(PLATFORM_DIR)/sg13g2.map

# NETLIST
# Yosys reads the structural netlist as its RTL, so the flow's own tie and buffer insertion take our cells.
export VERILOG_FILES = $(PROJECT_ROOT)/build/block/elm_block.v
export SDC_FILE = $(PROJECT_ROOT)/block/elm_block.sdc

# BUFFERS AND TIES
# The platform names kit cells without ?=, so only override takes.
override export MIN_BUF_CELL_AND_PORTS = BUF_X2 A X
override export TIEHI_CELL_AND_PORT = TIEHI L_HI
override export TIELO_CELL_AND_PORT = TIELO L_LO
override export ABC_DRIVER_CELL = BUF_X2
# The platform's latch and clock-gate maps instantiate kit cells.
override export LATCH_MAP_FILE =
override export CLKGATE_MAP_FILE =
# Clock-tree synthesis buffers the flip-flop chain's clock with our buffer, since no kit buffer is loaded.
export CTS_BUF_LIST = BUF_X2

# FLOORPLAN
# The platform sets CoreSite without ?=, so only override takes.
override export PLACE_SITE = ElmSite
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 5
export MAKE_TRACKS = $(PROJECT_ROOT)/block/make_tracks.tcl
export TAPCELL_TCL = $(PROJECT_ROOT)/block/tapcell.tcl
export PDN_TCL = $(PROJECT_ROOT)/block/pdn.tcl

# PLACE AND ROUTE
export PLACE_DENSITY = 0.6
export FILL_CELLS = FILL1
# The platform's list names kit cells, which are not loaded here.
override export DONT_USE_CELLS = TAP FILL1

# REPAIR
# remove_buffers would take out the netlist's own BUF_X2 forks. ORFS calls it at floorplan, where timing repair
# runs in its place, and before timing-driven global placement, which is off.
export REMOVE_ABC_BUFFERS = 0
export GPL_TIMING_DRIVEN = 0
# The library has no antenna diode yet.
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
