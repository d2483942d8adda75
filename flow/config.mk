# rx_sequencer through the stock OpenROAD flow on sg13g2_stdcell

export DESIGN_NAME = rx_sequencer
export PLATFORM = ihp-sg13g2
export DESIGN_NICKNAME = rx_sequencer

export VERILOG_FILES = $(RADAR_ROOT)/rtl/rx_sequencer.sv
export SDC_FILE = $(RADAR_ROOT)/flow/constraint.sdc

# both kit corners are timed and repaired
export CORNERS = slow fast

# the power ring wants a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.35

# Liberty's fanout limit of 8 binds the clock tree leaves
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break rule M1.b, so fill with fill cells alone
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100
