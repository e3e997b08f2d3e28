OCTICK := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
OC_CELLS := oc_tspc_dff_1 oc_tspc_dffr_1 oc_tspc_div2_1 oc_pshrink_1

export DESIGN_NAME     = oc_syncgen
export DESIGN_NICKNAME = oc_syncgen
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(OCTICK)/block/rtl/oc_syncgen.v
export SDC_FILE      = $(OCTICK)/block/flow/constraint.sdc

# OUR CELLS
# The platform builds LIB_FILES from the ADDITIONAL_*_LIBS of each corner.
export ADDITIONAL_LEFS      = $(foreach cell,$(OC_CELLS),$(OCTICK)/lef/$(cell).lef)
export ADDITIONAL_GDS       = $(foreach cell,$(OC_CELLS),$(OCTICK)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS  = $(OCTICK)/lib/oc_central_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(OCTICK)/lib/oc_central_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(OCTICK)/lib/oc_central_fast_1p32V_m40C.lib

# FLOORPLAN AND POWER GRID
# The platform's ring and 75.6 um straps need a core of about 54 um, so the grid is our own.
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PDN_TCL = $(OCTICK)/block/flow/pdn.tcl
export PLACE_DENSITY = 0.60

# NETLIST KEPT AS SYNTHESISED
# Every instance and every net but the clock and the supplies is marked dont_touch before
# the floorplan, so that no step resizes, unbuffers or buffers. Clock-tree synthesis still
# buffers clk, and the hold repair below buffers short hold paths.
export PRE_FLOORPLAN_TCL = $(OCTICK)/block/flow/keep_netlist.tcl
export PRE_CTS_TCL = $(OCTICK)/block/flow/release_clock_sinks.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export GPL_TIMING_DRIVEN = 0

# HOLD REPAIR
# Every step times all three corners. repair_hold.tcl buffers each hold check short of
# HOLD_SLACK_MARGIN after global routing. The 20 ps margin covers a faster characterisation
# run, which may move our Liberty by up to 5 % or 2 ps (about 6 ps on the release
# synchroniser at ff), and the placement estimate that the repair times with against
# OpenRCX's extraction.
export CORNERS = typ slow fast
export HOLD_SLACK_MARGIN = 0.020
export POST_GLOBAL_ROUTE_TCL = $(OCTICK)/block/flow/repair_hold.tcl

export OR_SEED = 1
