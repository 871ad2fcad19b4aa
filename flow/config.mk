# grenlo_seq through the kit's stock OpenROAD-flow-scripts, platform ihp-sg13g2 (flow/run.sh).
# GRENLO_ROOT is the project's root; the run writes only under WORK_HOME.
export DESIGN_NAME     = grenlo_seq
export DESIGN_NICKNAME = grenlo_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(GRENLO_ROOT)/rtl/grenlo_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(GRENLO_ROOT)/flow/grenlo_seq.sdc

# The flow repairs at both Liberty corners, not only the typical one (1.08 V 125 C, 1.32 V -40 C)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# 35 cells, 813 um2 after synthesis (synth_stat.txt of flow/run.sh). The stock power grid sets
# the core: its TopMetal1 and TopMetal2 straps (offset 13.6 um, pitch 75.6 um) did not fit a
# 45 um core (PDN-0185); 80 um inside the platform's 17.5 um ring margin.
export DIE_AREA  = 0 0 115 115
export CORE_AREA = 17.5 17.5 97.5 97.5
export PLACE_DENSITY = 0.35

# IHP traps: Liberty's fanout limit of 8 binds the clock tree (leaves of 8 at most, a root
# buffer distance); tracks on the cells' grid; fill without decap cells.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS   = $(GRENLO_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(GRENLO_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
