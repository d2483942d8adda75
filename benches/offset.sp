radar_rx comparator offset and decision time, at the integrator's reset level (run by benches/offset.tcl)

.param period=8n
.param vstart=-8m vstop=8m nstrobe=17
.param mode=0 vtrip=0

vsupply vdd 0 {vdd}
vsupply_cmp vdd_cmp 0 {vdd}

* reset level: the integrator's vrst in reset at this corner and sample, from benches/offset_vrst.sp; the
* follower that drives vrst is stiff (480 uA), so a source stands in for it here
vreset_level vrst 0 {vrst_level}

* threshold: vrst plus the offset through 1 kohm
vthreshold threshold vrst 0
rthreshold threshold vinn 1k

* integrator output: its integrating capacitor, charged from a ramp on top of vrst
vramp ramp vrst pwl(0 {(1-mode)*vstart} {nstrobe*period} {(1-mode)*vstop})
vstep signal ramp pwl(0 {mode*(vtrip-20m)} 13n {mode*(vtrip-20m)} 13.1n {mode*(vtrip+1m)})
rintegrator signal vinp 5k
cintegrator vinp 0 0.2p

* strobe from a kit buffer, high for 4 ns
vclock clock_drive 0 pulse(0 {vdd} {period/2} 80p 80p {4n-80p} {period})
rclock clock_drive clk 200

* the comparator has a supply of its own, so that power_uw leaves out the bias and the integrator
xdut vinp vinn clk dout dout_b ib_cmp vdd_cmp 0 comparator
xbias ib_lna ib_sq ib_int ib_cmp vdd 0 bias

* the other blocks' input mirrors
xlna_mirror ib_lna ib_lna vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1
xsq_mirror ib_sq ib_sq vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1
xint_mirror ib_int ib_int vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1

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

* fine ramp, 0.05 mV per strobe, rising through the coarse trip point
alterparam vstart=$start
alterparam vstop=$stop
alterparam nstrobe=40
reset
tran 50p 332n
meas tran tflip when v(dout)=$half rise=1 td=8n
let tstrobe = 4n + 8n * floor((tflip - 4n) / 8n)
let tend = tstrobe + 4n
let ramp_level = v(ramp) - v(vrst)
meas tran fine find ramp_level at=$&tstrobe
let trip = fine - 0.025m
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

* supply and clock power at one strobe per 48 ns frame
let psupply = -v(vdd_cmp) * i(vsupply_cmp)
let pclock = -v(clock_drive) * i(vclock)
meas tran idle avg psupply from=34n to=39n
meas tran esupply integ psupply from=22n to=38n
meas tran eclock integ pclock from=22n to=38n
let power = (idle + (esupply - idle * 16n + eclock) / 48n) * 1e6
echo "power_uw = $&power"
.endc

.end
