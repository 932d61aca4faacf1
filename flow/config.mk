# lawsaw_ctrl on OpenROAD-flow-scripts, platform ihp-sg13g2 (the architecture, Logic).
# Run from the project's root (the Makefile's target ctrl does; every output stays under build/flow,
# never committed):
#   make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow NUM_CORES=2 \
#     finish $PWD/build/flow/results/ihp-sg13g2/lawsaw_ctrl/base/6_final.cdl
LAWSAW_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = lawsaw_ctrl
export DESIGN_NICKNAME = lawsaw_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(LAWSAW_ROOT)/rtl/lawsaw_ctrl.sv
export SDC_FILE      = $(LAWSAW_ROOT)/flow/constraint.sdc
# The SDC again after the clock tree (POST_CTS_TCL): SDC_FILE is unset by then.
export LAWSAW_SDC    = $(LAWSAW_ROOT)/flow/constraint.sdc

# 26 cells from synthesis with the tie (42 placed with the flow's buffers): a small die. CORE_MARGIN (the platform's 17.5 um) holds the supply rings.
export DIE_AREA  = 0 0 75 75
export CORE_AREA = 17.5 17.5 57.5 57.5
export PLACE_DENSITY = 0.45

# Repair at both corners (signoff help closing, Every kit); the period is met at the slow one. The
# setup margin leaves room for sign-off's RC, whose maximum is 1.12 times the flow's nominal.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.03
export SETUP_SLACK_MARGIN = 0.10

# Liberty's fanout limit of 8 binds the tree too (signoff help closing, ihp-sg13g2).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The port budgets follow the tree: repair after the SDC is read again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LAWSAW_ROOT)/flow/post_cts.tcl

# Tracks on the cells' grid, and a lighter routing adjustment (signoff help closing, ihp-sg13g2).
export MAKE_TRACKS   = $(LAWSAW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LAWSAW_ROOT)/flow/fastroute.tcl

# Filler without decap cells (they break M1.b).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The netlist with its supplies, against the kit's standard-cell CDL (RR5): 6_final.cdl.
export CDL_FILE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl

# Supply grid sized for this core (flow/pdn.tcl).
export PDN_TCL = $(LAWSAW_ROOT)/flow/pdn.tcl
