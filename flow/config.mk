# The sinc3 decimator through the kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2).
# Read by benches/flow.tcl, which runs the flow in $SIGNOFF_DIR with SINC3_ROOT = the project's root.
export DESIGN_NAME     = sinc3
export DESIGN_NICKNAME = sinc3
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(SINC3_ROOT)/rtl/sinc3.sv
export SDC_FILE        = $(SINC3_ROOT)/flow/sinc3.sdc
export SYNTH_HDL_FRONTEND = slang

# 12,865 um2 of cells after synthesis, 46 % of it the 120 flip-flops (synth_stat of the flow bench's
# run, `signoff sim signoff/gridsense.toml flow --corner tt`); rows filled to 40 % before repair
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# repair both library corners, not the typical one alone; over-fix hold by 0.1 ns
export CORNERS          = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too (signoff's help, "closing": ihp-sg13g2)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid and a lighter layer adjustment, as signoff's help ("closing": ihp-sg13g2)
# found: routing in a third of the time
export MAKE_TRACKS   = $(SINC3_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SINC3_ROOT)/flow/fastroute.tcl

# fill without decap cells (signoff's help, "closing": ihp-sg13g2)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# 2.048 MHz leaves hundreds of ns of setup slack: map for area, not speed
export ABC_AREA = 1
