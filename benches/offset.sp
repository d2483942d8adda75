radar_rx comparator offset, kickback and decision time, at the integrator's own reset level

vsupply vdd 0 {vdd}

* the core between frames: LNA outputs quiet at their level, auto-zero and reset released, the gate closed, so
* that the integrator's follower holds vrst and vint is free for the level below
vlna lna 0 0.85
rlna_p lna rx_p 200
rlna_n lna rx_n 200

* Auto-zero and reset are asserted at the operating point and released at 0.5 and 0.8 ns, before the first strobe
* at 4 ns, as in a frame. Released from the start, the transconductor's held gates and output have no DC path,
* and the operating point failed in some mismatch samples.
vaz az 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
vaz_b az_b 0 pwl(0 0 0.5n 0 0.55n {vdd})
vrst rst 0 pwl(0 {vdd} 0.8n {vdd} 0.85n 0)
vrst_b rst_b 0 pwl(0 0 0.8n 0 0.85n {vdd})
vgate gate 0 0
vgate_b gate_b 0 {vdd}

* threshold: vrst through 1 kohm
vthreshold threshold vrst 0
rthreshold threshold vinn 1k

* integrator output: vrst plus the level under trial, through 5 kohm into vint and its integrating capacitor; the
* control loop below sets the level between strobes, from 20 mV below the range for strobe 0
vlevel signal vrst dc -20m
rintegrator signal vinp 5k

* a strobe every 16 ns, high for 4 ns from 4 ns on; the level changes as each strobe ends and has 12 ns to settle,
* except before the timed strobe 12, where it changes 1 ns after strobe 11 ends. Strobe 0 decides low, so that
* every strobe that counts follows a decision of the comparator and not the latch state of the operating point
* (which moved the first decision by more than 0.5 mV in some mismatch samples).
vclock clock_drive 0 pulse(0 {vdd} 4n 80p 80p {4n-80p} 16n)
rclock clock_drive clk 200

* time-step pilot: a 7.4 GHz tone across 1 pF that nothing else sees, on from 195.5 to 199.5 ns, holds the step
* near 5 ps through the decision of strobe 12 (at 196 ns), which is timed; its window is a source of its own, not a
* function of time
vpilot_window pilot_window 0 pwl(0 0 195n 0 195.5n 1 199.5n 1 200n 0)
bpilot pilot 0 v = v(pilot_window)*cos(4.6496e10*time)
rpilot pilot pilot_load 1
cpilot pilot_load 0 1p

xcore rx_p rx_n rx_p rx_n az az_b rst rst_b gate gate_b clk vinn vinp vrst dout dout_b ib_sq ib_int ib_cmp vdd 0 rx_core
xbias ib_lna ib_sq ib_int ib_cmp vdd 0 bias
xlna_mirror ib_lna ib_lna vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1

* sequencer input
cdout dout 0 5f
cdout_b dout_b 0 5f

.control
* strobes 1 to 10 bisect the trip point between -8 and +8 mV to 16 mV / 2^10 = 0.016 mV, strobe 11 sits 20 mV
* below it and strobe 12 1 mV above it; one transient, stopped as each strobe ends to read dout and set the
* next level, because each operating point of the core takes seconds
stop when time = 7.9n
stop when time = 23.9n
stop when time = 39.9n
stop when time = 55.9n
stop when time = 71.9n
stop when time = 87.9n
stop when time = 103.9n
stop when time = 119.9n
stop when time = 135.9n
stop when time = 151.9n
stop when time = 167.9n
stop when time = 185.05n

tran 50p 201n
let vcm_mv = v(vrst)[0] * 1000
echo "vcm_mv = $&vcm_mv"
let half = v(vdd)[0] / 2
set half = $&half

let low = -8m
let high = 8m
let middle = 0
alter vlevel dc = 0
resume
let fired_strobe = -1
let strobe = 0
while strobe < 10
  let last = length(v(dout)) - 1
  if v(dout)[last] > half
    let high = middle
    let fired_strobe = strobe
  else
    let low = middle
  end
  let middle = (low + high) / 2
  let strobe = strobe + 1
  if strobe < 10
    alter vlevel dc = $&middle
  else
    let below = middle - 20m
    alter vlevel dc = $&below
  end
  resume
end
let above = middle + 1m
alter vlevel dc = $&above
resume

* a trip point at either end of the range was never bracketed, and gives no offset figure
if low > -8m
  if high < 8m
    let offset = middle * 1000
    echo "offset_mv = $&offset"
  end
end

* kickback on either input during the lowest strobe that fired
let from = 20n + 16n * fired_strobe
let to = from + 3.9n
meas tran vinn_high max v(vinn) from=$&from to=$&to
meas tran vinn_low min v(vinn) from=$&from to=$&to
meas tran vinp_high max v(vinp) from=$&from to=$&to
meas tran vinp_low min v(vinp) from=$&from to=$&to
let kick = max(vinn_high - vinn_low, vinp_high - vinp_low) * 1000
echo "kick_mv = $&kick"

* decision at 1 mV overdrive, after a low decision 20 mV below the trip point and a step that settles for 11 ns
meas tran tclock when v(clk)=$half rise=13
meas tran tdecide when v(dout)=$half rise=1 td=195n
let decision = (tdecide - tclock) * 1e12
echo "decision_ps = $&decision"
.endc

.end
