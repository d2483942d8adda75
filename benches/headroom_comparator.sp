radar_rx comparator headroom and preamplifier gain at the reset level

vsupply vdd 0 {vdd}

* integrator in reset for vrst
vaz az 0 {vdd}
vaz_b az_b 0 0
vrst rst 0 {vdd}
vrst_b rst_b 0 0
vgate gate 0 0
vgate_b gate_b 0 {vdd}
xintegrator vdd vdd az az_b rst rst_b gate gate_b vint_reset vrst ib_int vdd 0 integrator

* both inputs at vrst, the threshold through 1 kohm
vthreshold threshold vrst 0 ac 1
rthreshold threshold vinn 1k
xdut vrst vinn clk dout dout_b ib_cmp vdd 0 comparator
vclock clk 0 0

xbias ib_lna ib_sq ib_int ib_cmp vdd 0 bias
xlna_mirror ib_lna ib_lna vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1
xsq_mirror ib_sq ib_sq vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1

.control
op
let vcm_mv = v(vrst) * 1000
let ib_cmp_ua = abs(@n.xdut.xmb.nsg13_lv_pmos[ids]) * 1e6
let tail1_ua = abs(@n.xdut.xmt1.nsg13_lv_pmos[ids]) * 1e6
echo "vcm_mv = $&vcm_mv"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "tail1_ua = $&tail1_ua"

* Vds - Vdsat of every stacked device
let tail1_margin_mv = (abs(@n.xdut.xmt1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmt1.nsg13_lv_pmos[vdss])) * 1000
echo "tail1_margin_mv = $&tail1_margin_mv"
let pair1_margin_mv = (abs(@n.xdut.xma1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xma1.nsg13_lv_pmos[vdss])) * 1000
echo "pair1_margin_mv = $&pair1_margin_mv"
let cascode1_margin_mv = (abs(@n.xdut.xmc1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmc1.nsg13_lv_pmos[vdss])) * 1000
echo "cascode1_margin_mv = $&cascode1_margin_mv"
let tail2_margin_mv = (abs(@n.xdut.xmt2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmt2.nsg13_lv_pmos[vdss])) * 1000
echo "tail2_margin_mv = $&tail2_margin_mv"
let pair2_margin_mv = (abs(@n.xdut.xma3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xma3.nsg13_lv_pmos[vdss])) * 1000
echo "pair2_margin_mv = $&pair2_margin_mv"

* differential gain of each stage at 1 MHz
ac lin 1 1meg 1meg
let first_gain = abs(v(xdut.first_p) - v(xdut.first_n))
let total_gain = abs(v(xdut.pre_p) - v(xdut.pre_n))
echo "first_gain = $&first_gain"
echo "total_gain = $&total_gain"
.endc

.end
