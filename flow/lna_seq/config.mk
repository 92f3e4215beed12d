export DESIGN_NAME = lna_seq
export DESIGN_NICKNAME = lna_seq
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/lna_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export LNA_SEQ_SDC = $(SDC_FILE)

# CORNERS
# The kit's own Liberty, which is also what the sign-off timing reads
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1

# CELLS
# Cells with an inverted output or a scan input are kept out, because an open
# Q_N pin leaves the SPICE netlist of the wake bench with a floating node.
export DONT_USE_CELLS = sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 \
  sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhr_1 sg13g2_dllr_1 sg13g2_sdfbbp_1 sg13g2_sdfrbp_1 \
  sg13g2_sdfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfrbpq_2
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# FLOORPLAN
# The power ring sits in the stock CORE_MARGIN of 17.5 um, so a core of about
# 55 um gives a die of about 92 um.
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# CTS_ARGS replaces the stock arguments, so they are repeated here. A dummy
# load would leave a buffer with an open output in the routed netlist. The
# free clock's registers are not delayed to match the clock gate's branch,
# because those delay buffers toggle in OFF and ON and tripled the dvdd
# current, and the hold repair covers the skew.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -dont_use_dummy_load -no_insertion_delay
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
