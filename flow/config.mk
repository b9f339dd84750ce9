FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/ctrl.sv
export SDC_FILE = $(FLOW_SOURCE)/ctrl.sdc
export CTRL_SDC_FILE = $(FLOW_SOURCE)/ctrl.sdc

# port budgets follow the tree, so timing is repaired once the SDC is read again after it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl

# both corners repaired, setup at slow and hold at fast
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.03
export SETUP_SLACK_MARGIN = 0.02

export DIE_AREA = 0 0 40 40
export CORE_AREA = 2.4 2.4 37.6 37.6
export PLACE_DENSITY = 0.6
export PDN_TCL = $(FLOW_SOURCE)/pdn.tcl

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2

# amp_ok arrives late in the cycle from the comparator's latch, so its port gets no extra buffer
export DONT_BUFFER_PORTS = 1
