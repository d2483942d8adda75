v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=ap}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=an}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=bp}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=bn}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=ib_sq}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M7 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=ib_sq}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_sq}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {10 uA from the bias block} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M8 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 0 {name=l5 lab=lg}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=ib_sq}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
T {40 uA into the replica} 400 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M9 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=lg}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=lg}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {one finger of M1, sets the lower pair current} 760 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l13 lab=ug}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=lg}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {sets the quad gate level} 1120 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R7 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l18 lab=ug}
T {quad gates about 0.2 V below vdd for headroom at 1.08 V} 1480 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l20 lab=ug}
T {decoupling} 1840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 0 0 0 {name=C6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l21 lab=lg}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 0 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l23 lab=ap}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l24 lab=gap}
T {0.49 pF, about 90% of the signal reaches the gates} 2560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l25 lab=an}
C {devices/lab_pin.sym} 0 330 0 0 {name=l26 lab=gan}
C {sg13g2_pr/cap_cmim.sym} 360 300 0 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 270 0 0 {name=l27 lab=bp}
C {devices/lab_pin.sym} 360 330 0 0 {name=l28 lab=gbp}
C {sg13g2_pr/cap_cmim.sym} 720 300 0 0 {name=C4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l29 lab=bn}
C {devices/lab_pin.sym} 720 330 0 0 {name=l30 lab=gbn}
C {sg13g2_pr/rppd.sym} 1080 300 0 0 {name=R1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 270 0 0 {name=l31 lab=lg}
C {devices/lab_pin.sym} 1080 330 0 0 {name=l32 lab=gap}
T {10k, corner near 30 MHz} 1120 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 300 0 0 {name=R2 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 270 0 0 {name=l33 lab=lg}
C {devices/lab_pin.sym} 1440 330 0 0 {name=l34 lab=gan}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=R3 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l35 lab=ug}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l36 lab=gbp}
C {sg13g2_pr/rppd.sym} 2160 300 0 0 {name=R4 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2160 270 0 0 {name=l37 lab=ug}
C {devices/lab_pin.sym} 2160 330 0 0 {name=l38 lab=gbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 300 0 0 {name=M1 l=0.3u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 270 0 0 {name=l39 lab=xp}
C {devices/lab_pin.sym} 2500 300 0 0 {name=l40 lab=gap}
C {devices/lab_pin.sym} 2540 330 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2540 300 0 0 {name=l42 lab=vss}
T {lower pair, 0.3 mA each, overdrive near 0.2 V keeps the square law} 2560 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M2 l=0.3u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l43 lab=xn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l44 lab=gan}
C {devices/lab_pin.sym} 20 630 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=M3 l=0.3u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 570 0 0 {name=l47 lab=outn}
C {devices/lab_pin.sym} 340 600 0 0 {name=l48 lab=gbp}
C {devices/lab_pin.sym} 380 630 0 0 {name=l49 lab=xp}
C {devices/lab_pin.sym} 380 600 0 0 {name=l50 lab=vss}
T {upper quad, wide for low overdrive and more product} 400 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=M4 l=0.3u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l51 lab=outp}
C {devices/lab_pin.sym} 700 600 0 0 {name=l52 lab=gbn}
C {devices/lab_pin.sym} 740 630 0 0 {name=l53 lab=xp}
C {devices/lab_pin.sym} 740 600 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=M5 l=0.3u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l55 lab=outn}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l56 lab=gbn}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l57 lab=xn}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=M6 l=0.3u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l59 lab=outp}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l60 lab=gbp}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l61 lab=xn}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l62 lab=vss}
C {sg13g2_pr/rsil.sym} 1800 600 0 0 {name=R5 w=0.5u l=80u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l64 lab=outp}
T {1.2k rsil load, its +3100 ppm/K offsets mobility} 1840 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2160 600 0 0 {name=R6 w=0.5u l=80u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2160 570 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2160 630 0 0 {name=l66 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 2520 600 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l67 lab=outp}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l68 lab=vss}
T {wire to the integrator} 2560 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l69 lab=outn}
C {devices/lab_pin.sym} 0 930 0 0 {name=l70 lab=vss}
