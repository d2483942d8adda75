radar_rx startup: bias settling after a 100 ns ramp, a 10 us ramp, and from the zero-current state at full supply

* Three copies of the bias, each loaded by the blocks that it feeds, start in one transient.
* Copies fast and slow see their supply ramp up from zero. Copy zero has its supply at full value from the start,
* with the multiplier's nodes held in the zero-current state, which ramps alone never reach. The state is set by
* .ic without uic: the operating point holds those nodes, and the transient releases them. Under uic the kit's
* MOS charges ignore .ic and the gates start wherever the supply step couples them, which starts the core anyway.

.subckt loaded_bias ib_lna ib_lna_pin ib_sq ib_sq_pin ib_int ib_int_pin vdd
xbias ib_lna_pin ib_sq_pin ib_int_pin vdd 0 bias
xlna rf_in outp outn ib_lna vdd 0 lna
rsource rf_in 0 50
xsquarer outp outn outp outn sqp sqn ib_sq vdd 0 squarer
xintegrator sqp sqn vdd 0 vdd 0 0 vdd vint vrst ib_int vdd 0 integrator
xcomparator vint vrst 0 dout dout_b vdd 0 comparator
.ends loaded_bias

vfast vdd_fast 0 pwl(0 0 100n {vdd})
vslow vdd_slow 0 pwl(0 0 10u {vdd})
vzero vdd_zero 0 {vdd}
xfast lna_fast lna_pin_fast sq_fast sq_pin_fast int_fast int_pin_fast vdd_fast loaded_bias
xslow lna_slow lna_pin_slow sq_slow sq_pin_slow int_slow int_pin_slow vdd_slow loaded_bias
xzero lna_zero lna_pin_zero sq_zero sq_pin_zero int_zero int_pin_zero vdd_zero loaded_bias

* output currents
vcurrent_fastlna lna_fast lna_pin_fast 0
vcurrent_fastsq sq_fast sq_pin_fast 0
vcurrent_fastint int_fast int_pin_fast 0
vcurrent_slowlna lna_slow lna_pin_slow 0
vcurrent_slowsq sq_slow sq_pin_slow 0
vcurrent_slowint int_slow int_pin_slow 0
vcurrent_zerolna lna_zero lna_pin_zero 0
vcurrent_zerosq sq_zero sq_pin_zero 0
vcurrent_zeroint int_zero int_pin_zero 0

* zero-current state: PMOS gates at the supply, NMOS gates at ground, input mirrors off
.ic v(xzero.xbias.pg)={vdd} v(xzero.xbias.ng)=0 v(xzero.xbias.sense)=0
.ic v(lna_zero)={vdd} v(sq_zero)={vdd} v(int_zero)={vdd}

.control
tran 2n 16u

let settle = 0
let started = 1

* each start: the last time any output current is 2% away from its final value, after the supply is up
* (the larger of a and b is written (a + b + |a - b|) / 2, since ngspice's max takes one vector)
let supply_up = vector(3)
let supply_up[0] = 100e-9
let supply_up[1] = 10e-6
let supply_up[2] = 0
let index = 0
foreach copy fast slow zero
  let copy_settle = 0
  foreach output lna sq int
    let current = i(vcurrent_$copy$output)
    let final = current[length(current) - 1]
    if abs(final) < 1u
      let started = 0
    else
      let error = abs(current / final - 1)
      let last_out = 1
      meas tran last_out when error=0.02 cross=last
      let this = last_out - supply_up[index]
      let copy_settle = (copy_settle + this + abs(copy_settle - this)) / 2
    end
  end
  let copy_us = copy_settle * 1e6
  echo "settle_$copy = $&copy_us"
  let settle = (settle + copy_settle + abs(settle - copy_settle)) / 2
  let index = index + 1
end

* a bias that never started gives no value
if started
  let settle_us = settle * 1e6
  echo "settle_us = $&settle_us"
else
  echo "a bias did not start"
end
.endc

.end
