# ----------------------------------------------------------------------------
# config.mk : OpenROAD flow settings of the search logic
# ----------------------------------------------------------------------------
# Read by the kit's stock flow through DESIGN_CONFIG. BAMTIQ_ROOT is the
# project's root, set by bamtiq/flow.py.

export DESIGN_NAME     = bamtiq_cal
export DESIGN_NICKNAME = bamtiq_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(BAMTIQ_ROOT)/rtl/bamtiq_cal.sv
export SDC_FILE           = $(BAMTIQ_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset by the time POST_CTS_TCL runs
export BAMTIQ_SDC = $(BAMTIQ_ROOT)/flow/constraint.sdc

# slow and fast corners, the kit's Liberty
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(BAMTIQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL    = $(BAMTIQ_ROOT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree, with the SDC read again (post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BAMTIQ_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
