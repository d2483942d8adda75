frontend: LNA loaded by the squarer, input match, gain and noise figure

* supplies and 50 ohm source
vdd vdd 0 {vdd}
vdd_lna vdd_lna 0 {vdd}
vsrc src 0 dc 0 ac 1
rsrc src rf_in 50

* LNA into the core's squarer, both ports on the LNA outputs as in the channel; the core sits in auto-zero
xlna rf_in outp outn ib_lna vdd_lna 0 lna
xcore outp outn outp outn vdd 0 vdd 0 0 vdd 0 vth vint vrst dout dout_b ib_sq ib_int ib_cmp vdd 0 rx_core
vthreshold vth vrst 15m
xbias ib_lna ib_sq ib_int ib_cmp vdd 0 bias

.control
op
let temp_k = @rsrc[temp] + 273.15
set kelvin = "$&temp_k"
let lna_ma = -i(vdd_lna) * 1e3
echo "lna_ma = $&lna_ma"

* match and gain, 3.1 to 4.8 GHz
ac lin 35 3.1e9 4.8e9
let s11 = db(2 * v(rf_in) / v(src) - 1)
let gain = db((v(outp) - v(outn)) / v(rf_in))
meas ac s11_db max s11
meas ac gain_min_db min gain
meas ac gain_max_db max gain

* noise figure at 4 GHz, referred to a 290 K source
* The trailing 1 keeps each device's contribution, which the resistor check below reads.
noise v(outp,outn) vsrc lin 1 4e9 4e9 1
setplot noise1
let factor_sim = inoise_spectrum^2 / (4 * 1.380649e-23 * $kelvin * 50)
let nf_db = 10 * log10(1 + (factor_sim - 1) * $kelvin / 290)

* The kit's resistors are OSDI models. If they fall silent the figure reads low, so none is given.
let load_noise = onoise_n.xlna.xr1.nr1
if load_noise > 0
  echo "nf_db = $&nf_db"
else
  echo "LNA load resistor makes no noise, nf_db not given"
end

* 2 to 6 GHz for the datasheet's curves
ac lin 81 2e9 6e9
let s11 = db(2 * v(rf_in) / v(src) - 1)
let gain = db((v(outp) - v(outn)) / v(rf_in))
set wr_singlescale
set wr_vecnames
wrdata frontend.txt s11 gain
.endc

.end
