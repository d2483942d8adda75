radar_rx comparator offset, kickback and decision time, at the integrator's own reset level

.param period=8n
.param vstart=-8m vstop=8m nstrobe=17
.param mode=0 vtrip=0

vsupply vdd 0 {vdd}

* the core between frames: LNA outputs quiet at their level, auto-zero and reset released, the gate closed, so
* that the integrator's follower holds vrst and vint is free for the ramp below
vlna lna 0 0.85
rlna_p lna rx_p 200
rlna_n lna rx_n 200
vaz az 0 0
vaz_b az_b 0 {vdd}
vrst rst 0 0
vrst_b rst_b 0 {vdd}
vgate gate 0 0
vgate_b gate_b 0 {vdd}

* threshold: vrst plus the offset through 1 kohm
vthreshold threshold vrst 0
rthreshold threshold vinn 1k

* integrator output: a ramp on top of vrst through 5 kohm into vint and its integrating capacitor
vramp ramp vrst pwl(0 {(1-mode)*vstart} {nstrobe*period} {(1-mode)*vstop})
vstep signal ramp pwl(0 {mode*(vtrip-20m)} 13n {mode*(vtrip-20m)} 13.1n {mode*(vtrip+1m)})
rintegrator signal vinp 5k

* strobe, high for 4 ns
vclock clock_drive 0 pulse(0 {vdd} {period/2} 80p 80p {4n-80p} {period})
rclock clock_drive clk 200

xcore rx_p rx_n rx_p rx_n az az_b rst rst_b gate gate_b clk vinn vinp vrst dout dout_b ib_sq ib_int ib_cmp vdd 0 rx_core
xbias ib_lna ib_sq ib_int ib_cmp vdd 0 bias
xlna_mirror ib_lna ib_lna vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1

* sequencer input
cdout dout 0 5f
cdout_b dout_b 0 5f

.control
* coarse ramp, 1 mV per strobe; the ramps need no finer step than 50 ps (the regeneration sets its own), the
* decision below is timed on 5 ps
tran 50p 140n
let vcm_mv = v(vrst)[0] * 1000
echo "vcm_mv = $&vcm_mv"
let half = v(vdd)[0] / 2
set half = $&half
meas tran tflip when v(dout)=$half rise=1 td=8n
let tstrobe = 4n + 8n * floor((tflip - 4n) / 8n)
let ramp_level = v(ramp) - v(vrst)
meas tran coarse find ramp_level at=$&tstrobe
let start = coarse - 1.5m
let stop = coarse + 0.5m
set start = $&start
set stop = $&stop

* fine ramp, 0.1 mV per strobe, rising through the coarse trip point
alterparam vstart=$start
alterparam vstop=$stop
alterparam nstrobe=20
reset
tran 50p 172n
meas tran tflip when v(dout)=$half rise=1 td=8n
let tstrobe = 4n + 8n * floor((tflip - 4n) / 8n)
let tend = tstrobe + 4n
let ramp_level = v(ramp) - v(vrst)
meas tran fine find ramp_level at=$&tstrobe
let trip = fine - 0.05m
set trip = $&trip
let offset = trip * 1000
echo "offset_mv = $&offset"

* kickback on either input during the deciding strobe
meas tran vinn_high max v(vinn) from=$&tstrobe to=$&tend
meas tran vinn_low min v(vinn) from=$&tstrobe to=$&tend
meas tran vinp_high max v(vinp) from=$&tstrobe to=$&tend
meas tran vinp_low min v(vinp) from=$&tstrobe to=$&tend
let kick = max(vinn_high - vinn_low, vinp_high - vinp_low) * 1000
echo "kick_mv = $&kick"

* one strobe 20 mV below the trip point, then one 1 mV above it
alterparam mode=1
alterparam vtrip=$trip
alterparam period=16n
reset
tran 5p 44n
meas tran tclock when v(clk)=$half rise=2
meas tran tdecide when v(dout)=$half rise=1 td=16n
let decision = (tdecide - tclock) * 1e12
echo "decision_ps = $&decision"

.endc

.end
