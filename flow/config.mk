# ------------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of band_trim
# ------------------------------------------------------------------------------

flow_folder := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
project     := $(patsubst %/,%,$(dir $(flow_folder)))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = band_trim
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(project)/rtl/band_trim.sv
export SDC_FILE           = $(flow_folder)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC would otherwise take the first period in the SDC (clk_ref, 100 ns) and
# map the DIV8 counter for area.
export ABC_CLOCK_PERIOD_IN_PS = 2400

# ------------------------------------------------------------------------------
# Corners and repair
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(flow_folder)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock nets as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(flow_folder)/fastroute.tcl

# Fill goes in after detailed routing, where the platform's decap cells are
# not clean, so only fillers are listed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
