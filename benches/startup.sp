radar_rx bias start-up after supply ramps and from the zero-current state

* Three copies of the bias start in one transient, each with the blocks' input mirrors as its load.
* fast and slow see their supply ramp up from zero in 100 ns and 10 us. zero has its supply at full
* value from the start with the multiplier held in the zero-current state, which the ramps never reach.
* That state is set by .ic without uic: the operating point holds the nodes and the transient releases
* them. With uic the kit's MOS charges ignore .ic and the supply step couples the core on by itself.

.subckt loaded_bias ib_lna lna ib_sq sq ib_int int vdd
xbias ib_lna ib_sq ib_int ib_cmp vdd 0 bias
xlna_diode lna lna vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xlna_gates vdd lna vdd vdd sg13_lv_pmos w=52u l=0.5u ng=26
xsq_diode sq sq vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xsq_gates vdd sq vdd vdd sg13_lv_pmos w=12u l=1u ng=6
xint_diode int int vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xint_gates vdd int vdd vdd sg13_lv_pmos w=104u l=0.5u ng=52
xcmp_diode ib_cmp ib_cmp vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xcmp_gates vdd ib_cmp vdd vdd sg13_lv_pmos w=64u l=1u ng=8
.ends loaded_bias

vfast vdd_fast 0 pwl(0 0 100n {vdd})
vslow vdd_slow 0 pwl(0 0 10u {vdd})
vzero vdd_zero 0 {vdd}
xfast ib_lna_fast lna_fast ib_sq_fast sq_fast ib_int_fast int_fast vdd_fast loaded_bias
xslow ib_lna_slow lna_slow ib_sq_slow sq_slow ib_int_slow int_slow vdd_slow loaded_bias
xzero ib_lna_zero lna_zero ib_sq_zero sq_zero ib_int_zero int_zero vdd_zero loaded_bias

* output currents, from each mirror into its sink
vfast_lna lna_fast ib_lna_fast 0
vfast_sq sq_fast ib_sq_fast 0
vfast_int int_fast ib_int_fast 0
vslow_lna lna_slow ib_lna_slow 0
vslow_sq sq_slow ib_sq_slow 0
vslow_int int_slow ib_int_slow 0
vzero_lna lna_zero ib_lna_zero 0
vzero_sq sq_zero ib_sq_zero 0
vzero_int int_zero ib_int_zero 0

* zero-current state: pmos gates at the supply, nmos gates and the start-up sense node at ground
.ic v(xzero.xbias.pg)={vdd} v(xzero.xbias.ng)=0 v(xzero.xbias.nr)=0 v(xzero.xbias.sense)=0
.ic v(xzero.xbias.pf)={vdd} v(xzero.xbias.nf)=0 v(xzero.xbias.rf)=0 v(xzero.xbias.sf)=0
.ic v(lna_zero)={vdd} v(sq_zero)={vdd} v(int_zero)={vdd}

.control
tran 2n 16u

* per start, the last time any output is more than 2% from its final current, counted from the
* moment the supply is up
let ready = vector(3)
let ready[1] = 100n
let ready[2] = 10u
let settle = 0
let started = 1
let index = 0
foreach copy zero fast slow
  let worst = 0
  let running = 1
  foreach output lna sq int
    let current = i(v{$copy}_{$output})
    let final = current[length(current) - 1]
    if final < 2u
      let running = 0
    else
      let error = abs(current / final - 1)
      let last = 0
      meas tran last when error=0.02 cross=last
      let worst = max(worst, last - ready[index])
    end
  end
  if running
    let worst_us = max(worst, 0) * 1e6
    echo "settle_{$copy}_us = $&worst_us"
    let settle = max(settle, worst_us)
  else
    let started = 0
    echo "copy $copy did not start"
  end
  let index = index + 1
end

* a bias that never starts prints no settle_us
if started
  echo "settle_us = $&settle"
end

* the start-up device must be off once the core runs
let vgs = (v(xzero.xbias.sense) - v(xzero.xbias.ng)) * 1000
let startup_vgs_mv = vgs[length(vgs) - 1]
echo "startup_vgs_mv = $&startup_vgs_mv"
let output = i(vzero_lna) * 1e6
let ib_lna_ua = output[length(output) - 1]
echo "ib_lna_ua = $&ib_lna_ua"
.endc

.end
