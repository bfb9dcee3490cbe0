export DESIGN_NAME = lunet_cal
export PLATFORM    = sky130hd

export LUNET_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

# DESIGN
export VERILOG_FILES      = $(LUNET_FLOW)/../rtl/lunet_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LUNET_FLOW)/lunet_cal.sdc
export LUNET_SDC          = $(SDC_FILE)

# The flow reads the period from the SDC as picoseconds, and this SDC is in nanoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# FLOORPLAN
export DIE_AREA      = 0 0 95 95
export CORE_AREA     = 5 5 90 90
export PLACE_DENSITY = 0.45

# CORNERS
# The corners bound the channel's 1.71 to 1.89 V from outside, at the nearest supplies the kit has.
# Slow is ss at 1.60 V and -40 C. At this supply the cells are slower cold than hot, and the kit
# has no view above 100 C. Fast is ff at 1.95 V and -40 C, faster than the same supply at 100 C.
LUNET_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LUNET_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LUNET_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# CLOCK TREE
# Port budgets count from the built tree, so the flow's own repair after the tree is skipped and
# post_cts.tcl reads the SDC again before it repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LUNET_FLOW)/post_cts.tcl

# PLACEMENT
# conb_1 beside some cells breaks npc.2 in the GDS, so it is padded before every legalisation.
export PRE_DETAIL_PLACE_TCL             = $(LUNET_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(LUNET_FLOW)/padding.tcl
export PRE_CTS_TCL                      = $(LUNET_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(LUNET_FLOW)/padding.tcl

export OR_SEED = 7
