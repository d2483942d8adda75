v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 1000 420 0 0 {name=p1 lab=ap}
C {devices/ipin.sym} 1000 620 0 0 {name=p2 lab=an}
C {devices/ipin.sym} 1000 20 0 0 {name=p3 lab=bp}
C {devices/ipin.sym} 1000 220 0 0 {name=p4 lab=bn}
C {devices/opin.sym} 2800 -300 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 2800 -260 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} 200 -300 0 1 {name=p7 lab=ib_sq}
C {devices/iopin.sym} 0 -500 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 760 0 1 {name=p9 lab=vss}
N 0 -500 2480 -500 {lab=vdd}
N 0 760 2480 760 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -380 0 0 {name=M7 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 -500 280 -410 {lab=vdd}
N 280 -380 310 -380 {lab=vdd}
N 310 -380 310 -500 {lab=vdd}
N 280 -350 280 -300 {lab=ib_sq}
N 200 -300 380 -300 {lab=ib_sq}
N 220 -300 220 -380 {lab=ib_sq}
N 220 -380 240 -380 {lab=ib_sq}
N 380 -300 380 -380 {lab=ib_sq}
N 380 -380 440 -380 {lab=ib_sq}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -380 0 0 {name=M8 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 -500 480 -410 {lab=vdd}
N 480 -380 510 -380 {lab=vdd}
N 510 -380 510 -500 {lab=vdd}
N 480 -350 480 530 {lab=lg}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 560 0 0 {name=M9 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 590 480 760 {lab=vss}
N 480 560 510 560 {lab=vss}
N 510 560 510 760 {lab=vss}
N 300 480 480 480 {lab=lg}
N 480 480 760 480 {lab=lg}
N 420 480 420 560 {lab=lg}
N 420 560 440 560 {lab=lg}
N 760 480 760 560 {lab=lg}
N 760 560 780 560 {lab=lg}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 590 820 760 {lab=vss}
N 820 560 850 560 {lab=vss}
N 850 560 850 760 {lab=vss}
N 820 530 820 -350 {lab=ug}
C {sg13g2_pr/rppd.sym} 820 -380 0 0 {name=R7 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
N 820 -500 820 -410 {lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 660 -380 0 0 {name=C5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 660 -500 660 -410 {lab=vdd}
N 660 -350 660 -280 {lab=ug}
N 660 -280 820 -280 {lab=ug}
C {sg13g2_pr/cap_cmim.sym} 300 590 0 0 {name=C6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 300 480 300 560 {lab=lg}
N 300 620 300 760 {lab=vss}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l1 lab=ug}
C {devices/lab_pin.sym} 300 480 0 0 {name=l2 lab=lg}
T {M7 4u/1u x2, 10 uA} 40 -250 0 0 0.2 0.2 {}
T {from the bias block} 40 -230 0 0 0.2 0.2 {}
T {M8 8u/1u x4, 40 uA} 500 -250 0 0 0.2 0.2 {}
T {into the replica} 500 -230 0 0 0.2 0.2 {}
T {20 uA} 500 -210 0 0 0.2 0.2 {}
T {R7 20u/0.5u rppd, quad gates} 840 -150 0 0 0.2 0.2 {}
T {about 0.2 V below vdd for} 840 -130 0 0 0.2 0.2 {}
T {headroom at 1.08 V} 840 -110 0 0 0.2 0.2 {}
T {17 uA} 840 -90 0 0 0.2 0.2 {}
T {C5 20x20 um} 680 -470 0 0 0.2 0.2 {}
T {decoupling} 680 -450 0 0 0.2 0.2 {}
T {M9 2u/0.3u, one finger} 530 300 0 0 0.2 0.2 {}
T {of M1, sets the lower} 530 320 0 0 0.2 0.2 {}
T {pair current, 20 uA} 530 340 0 0 0.2 0.2 {}
T {M10 2u/1u, sets} 870 640 0 0 0.2 0.2 {}
T {the quad gate level} 870 660 0 0 0.2 0.2 {}
T {C6 20x20 um} 120 380 0 0 0.2 0.2 {}
T {decoupling} 120 400 0 0 0.2 0.2 {}
N 1000 20 1070 20 {lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1100 20 3 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1230 -40 0 0 {name=R3 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1230 -70 0 0 {name=l3 lab=ug}
N 1230 -10 1230 20 {lab=gbp}
N 1000 220 1070 220 {lab=bn}
C {sg13g2_pr/cap_cmim.sym} 1100 220 3 0 {name=C4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1230 160 0 0 {name=R4 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1230 130 0 0 {name=l4 lab=ug}
N 1230 190 1230 220 {lab=gbn}
N 1000 420 1070 420 {lab=ap}
C {sg13g2_pr/cap_cmim.sym} 1100 420 3 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1230 360 0 0 {name=R1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1230 330 0 0 {name=l5 lab=lg}
N 1230 390 1230 420 {lab=gap}
N 1000 620 1070 620 {lab=an}
C {sg13g2_pr/cap_cmim.sym} 1100 620 3 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1230 560 0 0 {name=R2 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1230 530 0 0 {name=l6 lab=lg}
N 1230 590 1230 620 {lab=gan}
T {C1 to C4 18x18 um, 0.49 pF, about 90% of} 1100 -240 0 0 0.2 0.2 {}
T {the signal reaches the gates} 1100 -220 0 0 0.2 0.2 {}
T {R1 to R4 19u/0.5u rppd, 10k,} 1100 -180 0 0 0.2 0.2 {}
T {corner near 30 MHz} 1100 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 420 0 0 {name=M1 l=0.3u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 420 0 1 {name=M2 l=0.3u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1130 420 2080 420 {lab=gap}
N 2520 420 2640 420 {lab=gan}
N 2640 420 2640 620 {lab=gan}
N 1130 620 2640 620 {lab=gan}
N 2120 450 2120 760 {lab=vss}
N 2120 420 2160 420 {lab=vss}
N 2160 420 2160 760 {lab=vss}
N 2480 450 2480 760 {lab=vss}
N 2480 420 2440 420 {lab=vss}
N 2440 420 2440 760 {lab=vss}
T {M1, M2 20u/0.3u x10: lower pair, 0.3 mA each,} 2680 420 0 0 0.2 0.2 {}
T {overdrive near 0.2 V keeps the square law} 2680 440 0 0 0.2 0.2 {}
T {0.21 mA} 2010 340 0 0 0.2 0.2 {}
T {0.21 mA} 2510 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -120 0 0 {name=M3 l=0.3u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -120 0 0 {name=M4 l=0.3u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -120 0 1 {name=M5 l=0.3u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -120 0 1 {name=M6 l=0.3u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 -120 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 2180 -120 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 2420 -120 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 2540 -120 0 0 {name=l10 lab=vss}
N 2060 -90 2060 -50 {lab=xp}
N 2180 -90 2180 -50 {lab=xp}
N 2060 -50 2120 -50 {lab=xp}
N 2120 -50 2180 -50 {lab=xp}
N 2120 -50 2120 390 {lab=xp}
N 2420 -90 2420 -50 {lab=xn}
N 2540 -90 2540 -50 {lab=xn}
N 2420 -50 2480 -50 {lab=xn}
N 2480 -50 2540 -50 {lab=xn}
N 2480 -50 2480 390 {lab=xn}
N 1130 20 2020 20 {lab=gbp}
N 2020 20 2580 20 {lab=gbp}
N 2020 -120 2020 20 {lab=gbp}
N 2580 -120 2580 20 {lab=gbp}
N 1130 220 2140 220 {lab=gbn}
N 2140 220 2460 220 {lab=gbn}
N 2140 -120 2140 220 {lab=gbn}
N 2460 -120 2460 220 {lab=gbn}
N 2060 -150 2060 -260 {lab=outn}
N 2180 -150 2180 -300 {lab=outp}
N 2420 -150 2420 -260 {lab=outn}
N 2540 -150 2540 -300 {lab=outp}
T {M3 to M6 20u/0.3u x10: upper quad,} 2620 -100 0 0 0.2 0.2 {}
T {wide for low overdrive and more product} 2620 -80 0 0 0.2 0.2 {}
T {0.11 mA each} 2620 -60 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1800 20 0 0 {name=w1 lab=gbp}
C {devices/lab_wire.sym} 1800 220 0 0 {name=w2 lab=gbn}
C {devices/lab_wire.sym} 1800 420 0 0 {name=w3 lab=gap}
C {devices/lab_wire.sym} 1800 620 0 0 {name=w4 lab=gan}
C {devices/lab_wire.sym} 2090 -50 0 0 {name=w5 lab=xp}
C {devices/lab_wire.sym} 2450 -50 0 0 {name=w6 lab=xn}
C {sg13g2_pr/rsil.sym} 2120 -400 0 1 {name=R5 w=0.5u l=80u model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 2480 -400 0 0 {name=R6 w=0.5u l=80u model=rsil body=vss spiceprefix=X b=0 m=1}
N 2120 -500 2120 -430 {lab=vdd}
N 2480 -500 2480 -430 {lab=vdd}
N 2120 -370 2120 -300 {lab=outp}
N 2480 -370 2480 -260 {lab=outn}
N 2120 -300 2800 -300 {lab=outp}
N 2060 -260 2800 -260 {lab=outn}
T {R5, R6 80u/0.5u: 1.2k rsil load,} 2170 -480 0 0 0.2 0.2 {}
T {its +3100 ppm/K offsets mobility} 2170 -460 0 0 0.2 0.2 {}
T {0.21 mA} 2130 -350 0 0 0.2 0.2 {}
T {0.21 mA} 2410 -350 0 0 0.2 0.2 {}
T {currents at the tt operating point, 27 C, 10 uA into ib_sq} 0 840 0 0 0.25 0.25 {}
