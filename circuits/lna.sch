v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 -700 0 0 {name=p1 lab=rf_in}
C {devices/opin.sym} -800 -660 0 0 {name=p2 lab=outp}
C {devices/opin.sym} -800 -620 0 0 {name=p3 lab=outn}
C {devices/ipin.sym} -800 -580 0 0 {name=p4 lab=ib_lna}
C {devices/iopin.sym} -800 -540 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -800 -500 0 0 {name=p6 lab=vss}
T {noise-cancelling balun LNA, common gate to outp, common source to outn} -820 -800 0 0 0.2 0.2 {}
T {cascode gates on cas, a replica level that leaves the input devices about 0.4 V} -820 -770 0 0 0.2 0.2 {}
T {bias mirrors} -820 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -300 0 0 {name=M7 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -820 -300 0 0 {name=l2 sig_type=std_logic lab=ib_lna}
C {devices/lab_pin.sym} -780 -270 0 0 {name=l3 sig_type=std_logic lab=ib_lna}
C {devices/lab_pin.sym} -780 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {input diode for the 10 uA sink} -740 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -160 0 0 {name=M8 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -190 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -820 -160 0 0 {name=l6 sig_type=std_logic lab=ib_lna}
C {devices/lab_pin.sym} -780 -130 0 0 {name=l7 sig_type=std_logic lab=bcg}
C {devices/lab_pin.sym} -780 -160 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {x4, 40 uA into M5} -740 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -20 0 0 {name=M9 l=0.5u w=22u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -50 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -820 -20 0 0 {name=l10 sig_type=std_logic lab=ib_lna}
C {devices/lab_pin.sym} -780 10 0 0 {name=l11 sig_type=std_logic lab=bcs}
C {devices/lab_pin.sym} -780 -20 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {x5.5, 55 uA into M6} -740 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 120 0 0 {name=M10 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 90 0 0 {name=l13 sig_type=std_logic lab=bcg}
C {devices/lab_pin.sym} -820 120 0 0 {name=l14 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} -780 150 0 0 {name=l15 sig_type=std_logic lab=xcg}
C {devices/lab_pin.sym} -780 120 0 0 {name=l16 sig_type=std_logic lab=vss}
T {replica of M2, keeps M5 drain near M1 drain over vdd} -740 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 260 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 230 0 0 {name=l17 sig_type=std_logic lab=xcg}
C {devices/lab_pin.sym} -820 260 0 0 {name=l18 sig_type=std_logic lab=bcg}
C {devices/lab_pin.sym} -780 290 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -780 260 0 0 {name=l20 sig_type=std_logic lab=vss}
T {1 of the 56 fingers of M1} -740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 400 0 0 {name=M11 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 370 0 0 {name=l21 sig_type=std_logic lab=bcs}
C {devices/lab_pin.sym} -820 400 0 0 {name=l22 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} -780 430 0 0 {name=l23 sig_type=std_logic lab=xcs}
C {devices/lab_pin.sym} -780 400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {replica of M4, keeps M6 drain near M3 drain over vdd} -740 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 540 0 0 {name=M6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 510 0 0 {name=l25 sig_type=std_logic lab=xcs}
C {devices/lab_pin.sym} -820 540 0 0 {name=l26 sig_type=std_logic lab=bcs}
C {devices/lab_pin.sym} -780 570 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -780 540 0 0 {name=l28 sig_type=std_logic lab=vss}
T {2 of the 140 fingers of M3} -740 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 680 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 650 0 0 {name=l29 sig_type=std_logic lab=bcg}
C {devices/lab_pin.sym} -800 710 0 0 {name=l30 sig_type=std_logic lab=vss}
T {1.4 pF, AC ground on the M1 gate} -760 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -800 820 0 0 {name=R3 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -800 790 0 0 {name=l31 sig_type=std_logic lab=bcs}
C {devices/lab_pin.sym} -800 850 0 0 {name=l32 sig_type=std_logic lab=gcs}
T {10 kohm bias feed, 11 MHz corner with C2} -760 800 0 0 0.2 0.2 {}
T {common gate} -370 -380 0 0 0.2 0.2 {}
C {coil.sym} -350 -300 0 0 {name=L2 l=4.5n spiceprefix=X}
C {devices/lab_pin.sym} -350 -330 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -350 -270 0 0 {name=l34 sig_type=std_logic lab=pcg}
T {shunt peaking, flat gain to 4.8 GHz} -310 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -350 -180 0 0 {name=R1 w=8e-6 l=5.70u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -350 -210 0 0 {name=l35 sig_type=std_logic lab=pcg}
C {devices/lab_pin.sym} -350 -150 0 0 {name=l36 sig_type=std_logic lab=outp}
T {194 ohm, 0.36 V drop, rppd like the bias resistors} -310 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 -40 0 0 {name=M2 l=0.13u w=112u ng=112 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -330 -70 0 0 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -370 -40 0 0 {name=l38 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} -330 -10 0 0 {name=l39 sig_type=std_logic lab=dcg}
C {devices/lab_pin.sym} -330 -40 0 0 {name=l40 sig_type=std_logic lab=vss}
T {cascode, twice M1} -290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 100 0 0 {name=M1 l=0.13u w=56u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -330 70 0 0 {name=l41 sig_type=std_logic lab=dcg}
C {devices/lab_pin.sym} -370 100 0 0 {name=l42 sig_type=std_logic lab=bcg}
C {devices/lab_pin.sym} -330 130 0 0 {name=l43 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} -330 100 0 0 {name=l44 sig_type=std_logic lab=vss}
T {1.8 mA, gm + gmb near 20 mS for the match} -290 80 0 0 0.2 0.2 {}
C {coil.sym} -350 240 0 0 {name=L1 l=4n spiceprefix=X}
C {devices/lab_pin.sym} -350 210 0 0 {name=l45 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} -350 270 0 0 {name=l46 sig_type=std_logic lab=vss}
T {DC path for M1, tunes out the input capacitance} -310 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 50 -180 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 50 -210 0 0 {name=l47 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 50 -150 0 0 {name=l48 sig_type=std_logic lab=vss}
T {wire load to the squarer} 90 -200 0 0 0.2 0.2 {}
T {common source} 330 -380 0 0 0.2 0.2 {}
C {coil.sym} 350 -300 0 0 {name=L3 l=1.2n spiceprefix=X}
C {devices/lab_pin.sym} 350 -330 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 -270 0 0 {name=l50 sig_type=std_logic lab=pcs}
T {shunt peaking} 390 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 350 -180 0 0 {name=R2 w=16e-6 l=6.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 350 -210 0 0 {name=l51 sig_type=std_logic lab=pcs}
C {devices/lab_pin.sym} 350 -150 0 0 {name=l52 sig_type=std_logic lab=outn}
T {102 ohm, gain equal to the common gate path so M1 noise cancels} 390 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -40 0 0 {name=M4 l=0.13u w=210u ng=210 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 370 -70 0 0 {name=l53 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 330 -40 0 0 {name=l54 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 370 -10 0 0 {name=l55 sig_type=std_logic lab=dcs}
C {devices/lab_pin.sym} 370 -40 0 0 {name=l56 sig_type=std_logic lab=vss}
T {cascode, 1.5x M3} 410 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 100 0 0 {name=M3 l=0.13u w=140u ng=140 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 370 70 0 0 {name=l57 sig_type=std_logic lab=dcs}
C {devices/lab_pin.sym} 330 100 0 0 {name=l58 sig_type=std_logic lab=gcs}
C {devices/lab_pin.sym} 370 130 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 370 100 0 0 {name=l60 sig_type=std_logic lab=vss}
T {3.9 mA} 410 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 350 240 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 350 210 0 0 {name=l61 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 350 270 0 0 {name=l62 sig_type=std_logic lab=gcs}
T {1.4 pF input coupling} 390 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 -180 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 750 -210 0 0 {name=l63 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 750 -150 0 0 {name=l64 sig_type=std_logic lab=vss}
T {wire load to the squarer} 790 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 240 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 750 210 0 0 {name=l65 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 750 270 0 0 {name=l66 sig_type=std_logic lab=vss}
T {wire load to the pad} 790 220 0 0 0.2 0.2 {}
T {cascode gate level} -820 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1020 0 0 {name=M12 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 990 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -820 1020 0 0 {name=l68 sig_type=std_logic lab=ib_lna}
C {devices/lab_pin.sym} -780 1050 0 0 {name=l69 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} -780 1020 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {10 uA copy} -740 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1160 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 1130 0 0 {name=l71 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} -820 1160 0 0 {name=l72 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} -780 1190 0 0 {name=l73 sig_type=std_logic lab=xcas}
C {devices/lab_pin.sym} -780 1160 0 0 {name=l74 sig_type=std_logic lab=vss}
T {diode at the cascodes' current density, one Vgs of M2 and M4} -740 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -800 1300 0 0 {name=R4 w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -800 1270 0 0 {name=l75 sig_type=std_logic lab=xcas}
C {devices/lab_pin.sym} -800 1330 0 0 {name=l76 sig_type=std_logic lab=vss}
T {39 kohm, about 0.4 V for the input devices' drains, rppd like the bias resistor so it follows kT/q} -760 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 1440 0 0 {name=C6 model=cap_cmim w=42e-6 l=42e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 1410 0 0 {name=l77 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} -800 1470 0 0 {name=l78 sig_type=std_logic lab=vss}
T {2.7 pF, AC ground on the cascode gates} -760 1420 0 0 0.2 0.2 {}
