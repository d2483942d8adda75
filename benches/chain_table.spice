* Chain bench table: the nets that the frame measurements read, on a 0.1 ns grid, for scripts/chain_post.tcl

.control
let strobe = v(strobe)
let hit_valid = v(hit_valid)
let hit = v(hit)
let vint = v($vint_node)
let vth = v(vth)
let vrst = v(vrst)
let tx = v(tx)
linearize strobe hit_valid hit vint vth vrst tx
set wr_singlescale
set wr_vecnames
wrdata chain.txt strobe hit_valid hit vint vth vrst tx
.endc
