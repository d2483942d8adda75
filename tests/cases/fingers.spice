* three fingers of one pair half, a dummy and a capacitor, as Magic extracts them
.subckt pair d1 g1 s vss
X0 d1 g1 s vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0
X1 s g1 d1 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.3u pre_layout=0
X2 d1 g1 s vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0
X4 d1 g1 s vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X5 d1 vss cap_cmim l=18u w=18u
C0 d1 vss 1.5f
.ends pair
