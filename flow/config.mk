# ----------------------------------------------------------------------------
# config.mk    ORFS design configuration of the Bertemp sequencer
# ----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = bertemp_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/bertemp_pkg.sv \
                            $(FLOW_DIR)/../rtl/bertemp_clock_gate.sv \
                            $(FLOW_DIR)/../rtl/bertemp_seq.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Flattened instance names are joined with '_' instead of '.', because
# Icarus reads a dot in an SDF instance name as a level of hierarchy and
# cannot annotate the clock gates.
export SYNTH_HIER_SEPARATOR = _

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cells' grid, which has a pitch of 0.48 um
# across and 0.42 um up. Tracks on that grid and a global routing adjustment
# of 0.3 are given here in place of the platform's.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Timing repair at both Liberty corners
# ----------------------------------------------------------------------------

# Hold is repaired with 0.1 ns in hand, because the platform's Liberty is an
# older revision than the kit's, which the final timing loads.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Clock nets
# No clock net has more than eight sinks, the Liberty fanout limit, so the
# clock tree's buffers are removed after CTS. Delay buffers that would even
# out the clock gates' insertion delay and dummy loads are not inserted.
export CTS_ARGS     = -sink_clustering_enable -no_insertion_delay -dont_use_dummy_load \
                      -root_buf sg13g2_buf_1 -buf_list sg13g2_buf_1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------

# Filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
