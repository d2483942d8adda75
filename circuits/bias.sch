v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=ib_lna}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=ib_sq}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=ib_int}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=pg}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {mirror diode, long L for output resistance} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=ng}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {1:1 copy into the NMOS diode} 340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=ng}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=ng}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {reference diode, 10 uA} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l13 lab=pg}
C {devices/lab_pin.sym} 280 300 0 0 {name=l14 lab=ng}
C {devices/lab_pin.sym} 320 330 0 0 {name=l15 lab=nr}
C {devices/lab_pin.sym} 320 300 0 0 {name=l16 lab=vss}
T {K = 4, so I = 1 / (2 beta R^2) and gm = 1 / R} 340 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 600 0 0 {name=R1 w=1u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 570 0 0 {name=l41 lab=nr}
C {devices/lab_pin.sym} 320 630 0 0 {name=l42 lab=vss}
T {rppd like the LNA loads, so the LNA gain is a resistor ratio; 10 kohm for 10 uA} 360 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPS l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 620 30 0 0 {name=l19 lab=sense}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 lab=vdd}
T {weak pull-up of about 1 uA} 640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l21 lab=sense}
C {devices/lab_pin.sym} 580 300 0 0 {name=l22 lab=ng}
C {devices/lab_pin.sym} 620 330 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l24 lab=vss}
T {10 uA copy pulls sense low once the core runs} 640 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MST l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l25 lab=pg}
C {devices/lab_pin.sym} 880 300 0 0 {name=l26 lab=sense}
C {devices/lab_pin.sym} 920 330 0 0 {name=l27 lab=ng}
C {devices/lab_pin.sym} 920 300 0 0 {name=l28 lab=vss}
T {start-up device, on only while the core carries no current} 940 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MO1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l29 lab=ib_lna}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 lab=ng}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l32 lab=vss}
T {10 uA sink, LNA} 1240 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MO2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l33 lab=ib_sq}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l34 lab=ng}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l36 lab=vss}
T {10 uA sink, squarer} 1540 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MO3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l37 lab=ib_int}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l38 lab=ng}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l40 lab=vss}
T {10 uA sink, integrator} 1840 220 0 0 0.2 0.2 {}
