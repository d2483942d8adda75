* Chain bench table: the nets that the frame measurements read, on a 0.1 ns grid (chain.txt), and the strobe at
* the switch and dout on the simulator's own time points (decision.txt), for scripts/chain_post.tcl

.control
let strobe = v(strobe)
let hit_valid = v(hit_valid)
let hit = v(hit)
let vint = v($vint_node)
let vth = v(vth)
let vrst = v(vrst)
let tx = v(tx)
set wr_singlescale
set wr_vecnames

* strobe at the switch and the decision on the simulator's own time points, for the decision time
let strobe_sw = v($strobe_node)
let dout = v(dout)
wrdata decision.txt strobe_sw dout

linearize strobe hit_valid hit vint vth vrst tx
wrdata chain.txt strobe hit_valid hit vint vth vrst tx
.endc
