* a half-size switch whose drain and source are one net, with the net's Metal1 as its source, beside a pair
.subckt tied vint gb d g s vss
X0 vint gb vint vss sg13_lv_nmos ad=0.272p pd=2.28u as=6.6562p ps=76.46u w=0.8u l=0.13u pre_layout=0
X1 vint gb vint vss sg13_lv_nmos ad=0.051p pd=0.98u as=3p ps=40u w=0.1u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.3u pre_layout=0
.ends tied
