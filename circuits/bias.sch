v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 0 0 0 {name=p1 lab=ib_lna}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=ib_sq}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=ib_int}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ib_cmp}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=pg}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {pmos mirror, 5 uA a side} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=ng}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN2 l=1u w=320u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=dn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=ng}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=nr}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {8 times MN1, weak inversion, so 5 uA is n kT/q ln 8 over R1} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN1 l=1u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l13 lab=ng}
C {devices/lab_pin.sym} 280 300 0 0 {name=l14 lab=ng}
C {devices/lab_pin.sym} 320 330 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l16 lab=vss}
T {W/L 40 at 5 uA, ng near 0.22 V} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R1 w=1e-6 l=56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l17 lab=nr}
C {devices/lab_pin.sym} 0 630 0 0 {name=l18 lab=vss}
T {14.6 kohm rppd like the LNA loads} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MO1 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l19 lab=ib_lna}
C {devices/lab_pin.sym} 580 300 0 0 {name=l20 lab=nb}
C {devices/lab_pin.sym} 620 330 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l22 lab=vss}
T {10 uA sinks, copies of MNB} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MO2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l23 lab=ib_sq}
C {devices/lab_pin.sym} 780 300 0 0 {name=l24 lab=nb}
C {devices/lab_pin.sym} 820 330 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MO3 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l27 lab=ib_int}
C {devices/lab_pin.sym} 980 300 0 0 {name=l28 lab=nb}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MO4 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l80 lab=ib_cmp}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l81 lab=nb}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l83 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l31 lab=ib_lna}
C {devices/lab_pin.sym} 600 630 0 0 {name=l32 lab=vss}
T {wires across the channel} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l33 lab=ib_sq}
C {devices/lab_pin.sym} 800 630 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l35 lab=ib_int}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l84 lab=ib_cmp}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l85 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MSTART l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l37 lab=pg}
C {devices/lab_pin.sym} 580 0 0 0 {name=l38 lab=sense}
C {devices/lab_pin.sym} 620 30 0 0 {name=l39 lab=ng}
C {devices/lab_pin.sym} 620 0 0 0 {name=l40 lab=vss}
T {start-up device: pulls pg down and ng up while the core is off} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPU l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 820 30 0 0 {name=l43 lab=sense}
C {devices/lab_pin.sym} 820 0 0 0 {name=l44 lab=vdd}
T {weak pull-up, well under 1 uA} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MOFF l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l45 lab=sense}
C {devices/lab_pin.sym} 980 0 0 0 {name=l46 lab=nb}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l48 lab=vss}
T {turns the start-up off once nb is up} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CG model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l49 lab=ng}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l50 lab=vss}
T {1 pF keeps ng quiet and slows any start on leakage alone} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MC2 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l51 lab=pg}
C {devices/lab_pin.sym} -20 900 0 0 {name=l52 lab=nc}
C {devices/lab_pin.sym} 20 930 0 0 {name=l53 lab=dn}
C {devices/lab_pin.sym} 20 900 0 0 {name=l54 lab=vss}
T {cascode, holds MN2's drain near ng so drain-induced barrier lowering cancels and vdd drops out} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MP4 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 280 900 0 0 {name=l56 lab=pg}
C {devices/lab_pin.sym} 320 930 0 0 {name=l57 lab=nc}
C {devices/lab_pin.sym} 320 900 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MD l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l59 lab=nc}
C {devices/lab_pin.sym} 580 900 0 0 {name=l60 lab=nc}
C {devices/lab_pin.sym} 620 930 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 620 900 0 0 {name=l62 lab=vss}
T {5 uA, nc near 0.54 V} 640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MP3 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 780 900 0 0 {name=l64 lab=pg}
C {devices/lab_pin.sym} 820 930 0 0 {name=l65 lab=nb}
C {devices/lab_pin.sym} 820 900 0 0 {name=l66 lab=vdd}
T {copy of MP1, the 5 uA half that follows kT/q over R1} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MNB l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l67 lab=nb}
C {devices/lab_pin.sym} 980 900 0 0 {name=l68 lab=nb}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l70 lab=vss}
T {sums both parts, 10 uA, strong-inversion diode for the output mirrors} 1040 840 0 0 0.2 0.2 {}
T {second core, Vgs of MD5 plus the difference of MN5 and MN6 over R2, nearly flat over process and temperature} 0 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP5 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l87 lab=pf}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l88 lab=pf}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l89 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MP6 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l91 lab=pf}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l92 lab=nf}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l93 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MN6 l=1u w=320u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l94 lab=pf}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l95 lab=nf}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l96 lab=rf}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l97 lab=vss}
T {8 times MN5} 640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MN5 l=1u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l98 lab=nf}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l99 lab=nf}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l100 lab=sf}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l101 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MD5 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l102 lab=sf}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l103 lab=sf}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l105 lab=vss}
T {its Vgs falls with temperature and rises on slow silicon} 1040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=R2 w=1e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l106 lab=rf}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l107 lab=vss}
T {52 kohm, about 9 uA} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPK l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l109 lab=pg}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l110 lab=nf}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l111 lab=vdd}
T {0.6 uA from the first core starts the second, so both hang on one start-up device} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MP7 l=2u w=8.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l113 lab=pf}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l114 lab=nb}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l115 lab=vdd}
T {0.55 of MP5, the 5 uA half that is nearly flat} 340 1440 0 0 0.2 0.2 {}
