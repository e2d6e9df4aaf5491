# fs_sar on the stock OpenROAD flow, ihp-sg13g2
export DESIGN_NAME = fs_sar
export DESIGN_NICKNAME = fs_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/fs_sar.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/fs_sar.sdc

# Read through slang with the kit's clock-gating cell, as scripts/synth.ys does.
# The platform lists sg13g2_lgcp_1 as don't-use, which only stops the tools
# from adding more of them, so the four clock gates of the RTL stay.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D SG13G2_CELLS

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Repair at both Liberty corners, because the stock flow otherwise repairs only one.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 also binds the clock tree. By default CTS builds
# it from sg13g2_buf_8 and sg13g2_buf_16, adds dummy loads, and balances the
# ungated branches against the gated ones with 25 delay buffers on CLK and
# CORE_CLK. Those toggle on every edge, in power-down too, so we build the tree
# from sg13g2_buf_4 without dummy loads or delay buffers, and leave the skew
# on the few paths between the branches to the hold repair.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -no_insertion_delay -dont_use_dummy_load \
  -root_buf sg13g2_buf_4 -buf_list {sg13g2_buf_2 sg13g2_buf_4}

# The platform's tracks miss the cells' grid, so we lay our own.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# fill after routing, without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
