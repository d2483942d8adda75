* rx_core: squarer, integrator and comparator, the part of the channel that is drawn

.subckt rx_core ap an bp bn az az_b rst rst_b gate gate_b strobe vth vint vrst dout dout_b ib_sq ib_int ib_cmp vdd vss

xsquarer ap an bp bn sqp sqn ib_sq vdd vss squarer
xintegrator sqp sqn az az_b rst rst_b gate gate_b vint vrst ib_int vdd vss integrator
xcomparator vint vth strobe dout dout_b ib_cmp vdd vss comparator

.ends rx_core
