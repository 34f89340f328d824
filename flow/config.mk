# medsup_ctrl on the stock OpenROAD flow (ORFS), platform ihp-sg13g2
FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
MEDSUP_ROOT := $(patsubst %/,%,$(dir $(FLOW_CONFIG_DIR)))
KIT_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = medsup_ctrl
export DESIGN_NICKNAME = medsup_ctrl
export PLATFORM = ihp-sg13g2

# We place and route the project's own netlist, so the flow does not synthesise. The
# power bench judges these cells, and the don't-use list of mk/ctrl.mk chose them.
export VERILOG_FILES = $(MEDSUP_ROOT)/rtl/medsup_ctrl.sv
export SYNTH_NETLIST_FILES ?= $(MEDSUP_ROOT)/build/ctrl/medsup_ctrl_synth.v
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export MEDSUP_SDC = $(SDC_FILE)

# Corners. The kit has one ss and one ff view at the project's supplies: ss at 1.08 V
# and 125 C for slow (the project's slow corner is at 0 C), ff at 1.32 V and -40 C for
# fast (the project's is at 70 C). They are the nearest views the kit has. Every
# clocked setup path has microseconds of slack at 32 kHz, so the slack that matters
# is hold at fast.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Leakage rules: no port buffers, no ties, no decap fill, and the same don't-use cells
# as synthesis for any repair that does run.
export DONT_BUFFER_PORTS = 1
export POST_FLOORPLAN_TCL = $(FLOW_CONFIG_DIR)/post_floorplan.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 0
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export DONT_USE_CELLS = sg13g2_*_2 sg13g2_*_4 sg13g2_*_8 sg13g2_*_16 sg13g2_dlygate* \
  sg13g2_ebufn* sg13g2_einvn* sg13g2_mux4_1 sg13g2_sdf* sg13g2_xnor2_1

# One thread, as every other run on the machine has
export NUM_CORES = 1

# Floorplan. A dense core and a narrow ring keep the wires short, because every
# femtofarad on a switching net costs power (183 fF in all here, 211 fF at 40%).
export CORE_UTILIZATION = 65
export CORE_MARGIN = 8
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.75

# Tracks on the cells' own grid, and a lighter layer adjustment for global routing
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Clock tree. The design's own buffer is the only cell on clk, and no clock net behind
# it has more than five sinks, so the tree builder is pointed at clk alone and, finding
# one sink there, adds no buffer. Liberty's fanout limit of 8 would bind a tree too.
export CTS_ARGS = -clk_nets clk -sink_clustering_enable -sink_clustering_size 8 \
  -distance_between_buffers 100 -repair_clock_nets
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.02
export PDN_TCL = $(FLOW_CONFIG_DIR)/pdn.tcl
