radar_rx headroom: Vds - Vdsat of the integrator's stacked devices, at the start of the window and near the top of its swing

* Operating points. The first is the auto-zero state, in which the loop holds the transconductor's output o at the
* level where every window starts (vint is reset to vrst and o sits at the auto-zero level). The second holds the
* gates at those auto-zeroed voltages, opens the auto-zero switches and forces o 0.4 V above vrst, which is above
* the 30 mV output at every corner but ff_cold (0.52 V there). Each figure is |Vds| - |Vdsat| in mV, from PSP's vds
* and vdss; a negative one is a device out of saturation. make headroom runs it at the five corners.

vsupply vdd 0 {vdd}

* LNA outputs at their level through 200 ohm, as in the loops bench
vlna lna 0 0.85
rlna_p lna rx_p 200
rlna_n lna rx_n 200

* auto-zero state: reset and auto-zero asserted, the gate closed
vrst rst 0 {vdd}
vrst_b rst_b 0 0
vgate gate 0 0
vgate_b gate_b 0 {vdd}
vaz az 0 {vdd}
vaz_b az_b 0 0

xsquarer rx_p rx_n rx_p rx_n sqp sqn ib_sq vdd 0 squarer
xint sqp sqn az az_b rst rst_b gate gate_b vint vrst ib_int vdd 0 integrator
xbias ib_lna ib_sq ib_int ib_cmp vdd 0 bias
xlna_mirror ib_lna ib_lna vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1
xcmp_mirror ib_cmp ib_cmp vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=1

* holders for the second point, off in the first
vhold_gl hold_gl 0 0
rhold_gl hold_gl xint.gl 1e12
vhold_gr hold_gr 0 0
rhold_gr hold_gr xint.gr 1e12
vforce force 0 0
rforce force xint.o 1e12

.control
op
let start_o_mv = 1e3*(v(xint.o) - v(vrst))
echo "start_o_mv = $&start_o_mv"
let gl_az = v(xint.gl)
let gr_az = v(xint.gr)
let o_top = v(vrst) + 0.4
let vdd_level = v(vdd)
foreach dev m10 m11 m1 m2 m38 m6 m7 m25 m12 m13 m20 m23
  let margin = 1e3*(abs(@n.xint.x{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xint.x{$dev}.nsg13_lv_pmos[vdss]))
  echo "start_{$dev}_mv = $&margin"
end
foreach dev m35 m36 m3 m4 m5 m37 m8 m24 m18 m19 m16 m17 m21 m22
  let margin = 1e3*(abs(@n.xint.x{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xint.x{$dev}.nsg13_lv_nmos[vdss]))
  echo "start_{$dev}_mv = $&margin"
end
* second point: gates held at their auto-zeroed voltages, switches open, o forced 0.4 V above vrst
alter vhold_gl dc = $&gl_az
alter vhold_gr dc = $&gr_az
alter vforce dc = $&o_top
alter rhold_gl = 1
alter rhold_gr = 1
alter rforce = 1
alter vaz dc = 0
alter vaz_b dc = $&vdd_level
op
foreach dev m10 m11 m1 m2 m38 m6 m7 m25 m12 m13 m20 m23
  let margin = 1e3*(abs(@n.xint.x{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xint.x{$dev}.nsg13_lv_pmos[vdss]))
  echo "top_{$dev}_mv = $&margin"
end
foreach dev m35 m36 m3 m4 m5 m37 m8 m24 m18 m19 m16 m17 m21 m22
  let margin = 1e3*(abs(@n.xint.x{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xint.x{$dev}.nsg13_lv_nmos[vdss]))
  echo "top_{$dev}_mv = $&margin"
end
.endc

.end
