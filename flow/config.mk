# ORFS design configuration of trim_sar (the trim search of cgm_buffer) on ihp-sg13g2.
# Run by flow/run.sh (make -C $FLOW_HOME DESIGN_CONFIG=<this file>); the stock flow otherwise.
FLOW_SRC := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SRC)/../rtl/trim_sar.sv
export SDC_FILE      = $(FLOW_SRC)/constraint.sdc
# SystemVerilog through read_slang (built into this Yosys).
export SYNTH_HDL_FRONTEND = slang

# Two corners repaired together: the stock flow repairs one only (signoff help closing).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repaired to 100 ps beyond the SDC's uncertainty (ns).
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# Floorplan: about 120 cells, but the stock power ring (TopMetal1/2, 16.5 um outside the core)
# wants a core of 100 um or more and 20 um between core and die edge.  Edges on the grids:
# x on the 0.48 um site (20.16 = 42 x 0.48, 100.8 = 210 x 0.48), y on the 3.78 um row
# (22.68 = 6 rows, 102.06 = 27 rows), both on the 0.42 um track pitch.
export DIE_AREA  = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.30

# Tracks on the cells' grid (0.48 x, 0.42 y on Metal1-5) and a 0.3 global-route adjustment:
# the platform's own tracks miss the grid (signoff help closing).
export MAKE_TRACKS   = $(FLOW_SRC)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# Liberty fanout limit 8 binds the clock tree: leaves of 8 at most, buffers every 100 um.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Fillers without decap cells, placed before detailed routing (hook below).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_SRC)/fill_before_route.tcl
