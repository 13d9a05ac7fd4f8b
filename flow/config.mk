# tamps_seq on the kit's stock OpenROAD flow (platform ihp-sg13g2)
export DESIGN_NAME = tamps_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TAMPS_ROOT)/rtl/tamps_seq.sv
export SDC_FILE = $(TAMPS_ROOT)/flow/tamps_seq.sdc
export TAMPS_SDC = $(SDC_FILE)

# both Liberty corners in every repair, from the kit as in make logic
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan: the stock grid needs a core about 55 um wide for its TopMetal1 straps
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' grid, and its layer adjustment crowds routing.
export MAKE_TRACKS = $(TAMPS_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TAMPS_ROOT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The stock repair after the tree is replaced by our own, which reads the SDC again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TAMPS_ROOT)/flow/post_cts.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
