radar_rx headroom: drain-source voltage above saturation of the stacked devices in the LNA, squarer and bias

vdd vdd 0 {vdd}
vsrc src 0 dc 0
rsrc src rf_in 50
xlna rf_in outp outn ib_lna vdd 0 lna
xsquarer outp outn outp outn sqp sqn ib_sq vdd 0 squarer
xbias ib_lna ib_sq ib_int ib_cmp vdd 0 bias
xint_mirror ib_int ib_int vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1
xcmp_mirror ib_cmp ib_cmp vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=1

.control
op

* margin in mV of each device, Vds less its saturation voltage
let lna_m1 = (@n.xlna.xm1.nsg13_lv_nmos[vds] - @n.xlna.xm1.nsg13_lv_nmos[vdss]) * 1000
echo "headroom_lna_m1_mv = $&lna_m1"
let lna_m2 = (@n.xlna.xm2.nsg13_lv_nmos[vds] - @n.xlna.xm2.nsg13_lv_nmos[vdss]) * 1000
echo "headroom_lna_m2_mv = $&lna_m2"
let lna_m3 = (@n.xlna.xm3.nsg13_lv_nmos[vds] - @n.xlna.xm3.nsg13_lv_nmos[vdss]) * 1000
echo "headroom_lna_m3_mv = $&lna_m3"
let lna_m4 = (@n.xlna.xm4.nsg13_lv_nmos[vds] - @n.xlna.xm4.nsg13_lv_nmos[vdss]) * 1000
echo "headroom_lna_m4_mv = $&lna_m4"
let squarer_m1 = (@n.xsquarer.xm1.nsg13_lv_nmos[vds] - @n.xsquarer.xm1.nsg13_lv_nmos[vdss]) * 1000
echo "headroom_squarer_m1_mv = $&squarer_m1"
let squarer_m3 = (@n.xsquarer.xm3.nsg13_lv_nmos[vds] - @n.xsquarer.xm3.nsg13_lv_nmos[vdss]) * 1000
echo "headroom_squarer_m3_mv = $&squarer_m3"
let bias_mo1 = (@n.xbias.xmo1.nsg13_lv_nmos[vds] - @n.xbias.xmo1.nsg13_lv_nmos[vdss]) * 1000
echo "headroom_bias_mo1_mv = $&bias_mo1"
let bias_mo2 = (@n.xbias.xmo2.nsg13_lv_nmos[vds] - @n.xbias.xmo2.nsg13_lv_nmos[vdss]) * 1000
echo "headroom_bias_mo2_mv = $&bias_mo2"
let bias_mo3 = (@n.xbias.xmo3.nsg13_lv_nmos[vds] - @n.xbias.xmo3.nsg13_lv_nmos[vdss]) * 1000
echo "headroom_bias_mo3_mv = $&bias_mo3"
let bias_mo4 = (@n.xbias.xmo4.nsg13_lv_nmos[vds] - @n.xbias.xmo4.nsg13_lv_nmos[vdss]) * 1000
echo "headroom_bias_mo4_mv = $&bias_mo4"

let supply = -i(vdd) * 1e3
echo "supply_ma = $&supply"
let cas = v(xlna.cas)
echo "cas_v = $&cas"
.endc

.end
