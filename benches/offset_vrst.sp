radar_rx integrator reset level for the offset bench (run by benches/offset.tcl)

vsupply vdd 0 {vdd}

* the integrator in reset, as between frames; its inputs only reach coupling capacitors, so any level will do
vaz az 0 {vdd}
vaz_b az_b 0 0
vrst rst 0 {vdd}
vrst_b rst_b 0 0
vgate gate 0 0
vgate_b gate_b 0 {vdd}
xintegrator vdd vdd az az_b rst rst_b gate gate_b vint_reset vrst ib_int vdd 0 integrator
xbias ib_lna ib_sq ib_int ib_cmp vdd 0 bias

* the other blocks' input mirrors
xlna_mirror ib_lna ib_lna vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1
xsq_mirror ib_sq ib_sq vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1
xcmp_mirror ib_cmp ib_cmp vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=1

.control
op
let vrst_level = v(vrst)
echo "vrst_level = $&vrst_level"
.endc

.end
