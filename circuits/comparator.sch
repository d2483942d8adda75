v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -140 -250 0 0 {name=p1 lab=vinp}
C {devices/ipin.sym} -140 -130 0 0 {name=p2 lab=vinn}
C {devices/ipin.sym} 1340 -385 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 3400 -380 0 0 {name=p4 lab=dout}
C {devices/opin.sym} 3400 -240 0 0 {name=p5 lab=dout_b}
C {devices/iopin.sym} -140 -390 0 1 {name=p8 lab=ib_cmp}
C {devices/iopin.sym} -140 -600 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -140 400 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -450 0 0 {name=MB l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=MT1 l=1u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -250 0 0 {name=MA1 l=0.5u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -250 0 1 {name=MA2 l=0.5u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -50 0 0 {name=MC1 l=0.5u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -50 0 1 {name=MC2 l=0.5u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 150 0 0 {name=R1 w=1e-6 l=54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 150 0 0 {name=R2 w=1e-6 l=54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -450 0 0 {name=MT2 l=1u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -250 0 0 {name=MA4 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -250 0 1 {name=MA3 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 980 150 0 0 {name=R4 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1220 150 0 0 {name=R3 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -450 0 0 {name=MCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -320 0 0 {name=MCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -450 0 0 {name=MT l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -300 0 0 {name=MINP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -300 0 1 {name=MINN l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -150 0 0 {name=MLP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -150 0 1 {name=MLP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 0 0 0 {name=MLN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 0 0 1 {name=MLN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -200 0 0 {name=MRX1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -10 0 0 {name=MRO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -200 0 1 {name=MRX2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -10 0 1 {name=MRO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -150 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 50 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 -300 0 1 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -150 0 0 {name=MSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 0 0 1 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 -300 0 0 {name=MSP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 1 {name=MSP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -150 0 1 {name=MSN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 0 0 0 {name=MSN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 320 -330 0 0 {name=l1 lab=tail1}
C {devices/lab_wire.sym} 200 -160 0 0 {name=l2 lab=casc_n}
C {devices/lab_wire.sym} 440 -160 0 0 {name=l3 lab=casc_p}
C {devices/lab_pin.sym} 160 -50 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 480 -50 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 440 -50 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 1060 -450 0 0 {name=l8 lab=ib_cmp}
C {devices/lab_wire.sym} 1100 -330 0 0 {name=l9 lab=tail2}
C {devices/lab_wire.sym} 980 -160 0 0 {name=l10 lab=pre_p}
C {devices/lab_wire.sym} 1220 -160 0 0 {name=l11 lab=pre_n}
C {devices/lab_wire.sym} 200 60 0 0 {name=l12 lab=first_n}
C {devices/lab_wire.sym} 440 90 0 0 {name=l13 lab=first_p}
C {devices/lab_pin.sym} 1460 -290 0 1 {name=l14 lab=vss}
C {devices/lab_wire.sym} 1900 -350 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1800 -300 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 2000 -300 0 0 {name=l17 lab=vdd}
C {devices/lab_wire.sym} 1540 -385 0 0 {name=l18 lab=clk_b}
C {devices/lab_wire.sym} 1800 -230 0 0 {name=l19 lab=xp}
C {devices/lab_wire.sym} 2000 -230 0 0 {name=l20 lab=xn}
C {devices/lab_wire.sym} 1800 -40 0 0 {name=l21 lab=outn}
C {devices/lab_wire.sym} 2000 -40 0 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} 1800 -150 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2000 -150 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1660 -170 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1660 20 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2140 -170 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2140 20 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 2420 20 0 1 {name=l30 lab=vdd}
C {devices/lab_wire.sym} 2420 -225 0 0 {name=l31 lab=set_b}
C {devices/lab_wire.sym} 2420 140 0 0 {name=l32 lab=reset_b}
C {devices/lab_wire.sym} 2620 -90 0 0 {name=l33 lab=sn1}
C {devices/lab_wire.sym} 3180 -90 0 0 {name=l34 lab=sn2}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 3180 -150 0 0 {name=l36 lab=vss}
N -140 -600 3180 -600 {}
N -140 400 3180 400 {}
N 120 -450 120 -480 {}
N 320 -450 320 -480 {}
N 120 -480 120 -600 {}
N 320 -480 320 -600 {}
N 80 -450 60 -450 {}
N 60 -450 60 -390 {}
N 60 -390 120 -390 {}
N 120 -420 120 -390 {}
N 120 -390 240 -390 {}
N 280 -450 240 -450 {}
N 240 -450 240 -390 {}
N -140 -390 60 -390 {}
N 200 -250 200 -280 {}
N 440 -250 440 -280 {}
N 320 -420 320 -280 {}
N 200 -280 320 -280 {}
N 320 -280 440 -280 {}
N -140 -250 160 -250 {}
N -140 -130 560 -130 {}
N 560 -130 560 -250 {}
N 560 -250 480 -250 {}
N 200 -220 200 -80 {}
N 440 -220 440 -80 {}
N 200 -20 200 120 {}
N 440 -20 440 120 {}
N 200 180 200 400 {}
N 440 180 440 400 {}
N 1100 -450 1100 -480 {}
N 1100 -480 1100 -600 {}
N 980 -250 980 -280 {}
N 1220 -250 1220 -280 {}
N 1100 -420 1100 -280 {}
N 980 -280 1100 -280 {}
N 1100 -280 1220 -280 {}
N 980 -220 980 120 {}
N 1220 -220 1220 120 {}
N 980 180 980 400 {}
N 1220 180 1220 400 {}
N 200 60 900 60 {}
N 900 60 900 -250 {}
N 900 -250 940 -250 {}
N 440 90 1280 90 {}
N 1280 90 1280 -250 {}
N 1280 -250 1260 -250 {}
N 1460 -450 1460 -480 {}
N 1460 -320 1460 -290 {}
N 1460 -480 1460 -600 {}
N 1460 -420 1460 -385 {}
N 1460 -385 1460 -350 {}
N 1420 -450 1400 -450 {}
N 1400 -450 1400 -385 {}
N 1400 -385 1400 -320 {}
N 1400 -320 1420 -320 {}
N 1340 -385 1400 -385 {}
N 1900 -450 1900 -480 {}
N 1900 -480 1900 -600 {}
N 1900 -420 1900 -330 {}
N 1800 -330 1900 -330 {}
N 1900 -330 2000 -330 {}
N 980 40 1720 40 {}
N 1720 40 1720 -300 {}
N 1720 -300 1760 -300 {}
N 1220 110 2100 110 {}
N 2100 110 2100 -300 {}
N 2100 -300 2040 -300 {}
N 1460 -385 1600 -385 {}
N 1600 -385 1860 -385 {}
N 1860 -385 2200 -385 {}
N 1860 -450 1860 -385 {}
N 1800 0 1800 30 {}
N 2000 0 2000 30 {}
N 1800 -270 1800 -230 {}
N 1800 -230 1800 -180 {}
N 2000 -270 2000 -230 {}
N 2000 -230 2000 -180 {}
N 1800 -120 1800 -70 {}
N 1800 -70 1800 -40 {}
N 1800 -40 1800 -30 {}
N 2000 -120 2000 -110 {}
N 2000 -110 2000 -100 {}
N 2000 -100 2000 -40 {}
N 2000 -40 2000 -30 {}
N 1760 -150 1740 -150 {}
N 1740 -150 1740 -100 {}
N 1740 -100 1740 0 {}
N 1740 0 1760 0 {}
N 1740 -100 2000 -100 {}
N 2040 -150 2060 -150 {}
N 2060 -150 2060 -70 {}
N 2060 -70 2060 0 {}
N 2060 0 2060 125 {}
N 2040 0 2060 0 {}
N 2060 -70 1800 -70 {}
N 1800 30 1800 100 {}
N 1800 100 1900 100 {}
N 1900 100 2000 100 {}
N 2000 100 2000 30 {}
N 1900 100 1900 400 {}
N 1660 -200 1660 -170 {}
N 1660 -10 1660 20 {}
N 2140 -200 2140 -170 {}
N 2140 -10 2140 20 {}
N 1660 -230 1800 -230 {}
N 1660 -40 1800 -40 {}
N 2140 -230 2000 -230 {}
N 2140 -40 2000 -40 {}
N 1600 -385 1600 -200 {}
N 1600 -200 1600 -10 {}
N 1600 -10 1620 -10 {}
N 1620 -200 1600 -200 {}
N 2200 -385 2200 -200 {}
N 2200 -200 2200 -10 {}
N 2200 -10 2180 -10 {}
N 2180 -200 2200 -200 {}
N 2420 -300 2420 -330 {}
N 2420 -150 2420 -120 {}
N 2420 50 2420 20 {}
N 2420 200 2420 230 {}
N 2420 -270 2420 -225 {}
N 2420 -225 2420 -180 {}
N 2420 80 2420 140 {}
N 2420 140 2420 170 {}
N 2380 -300 2360 -300 {}
N 2360 -300 2360 -150 {}
N 2360 -150 2360 -110 {}
N 2380 -150 2360 -150 {}
N 2000 -110 2360 -110 {}
N 2380 50 2360 50 {}
N 2360 50 2360 125 {}
N 2360 125 2360 200 {}
N 2360 200 2380 200 {}
N 2060 125 2360 125 {}
N 2420 -330 2420 -600 {}
N 2420 230 2420 400 {}
N 2620 -300 2620 -330 {}
N 2800 -300 2800 -330 {}
N 2620 0 2620 30 {}
N 3000 -300 3000 -330 {}
N 3180 -300 3180 -330 {}
N 3180 0 3180 30 {}
N 2620 -270 2620 -240 {}
N 2620 -240 2700 -240 {}
N 2700 -240 2800 -240 {}
N 2800 -240 2800 -270 {}
N 2620 -180 2620 -240 {}
N 2620 -120 2620 -30 {}
N 3000 -270 3000 -240 {}
N 3000 -240 3080 -240 {}
N 3080 -240 3180 -240 {}
N 3180 -240 3180 -270 {}
N 3180 -180 3180 -240 {}
N 3180 -120 3180 -30 {}
N 2620 -330 2620 -600 {}
N 2800 -330 2800 -600 {}
N 3000 -330 3000 -600 {}
N 3180 -330 3180 -600 {}
N 2620 30 2620 400 {}
N 3180 30 3180 400 {}
N 2580 -300 2560 -300 {}
N 2560 -300 2560 -225 {}
N 2560 -225 2560 -150 {}
N 2560 -150 2580 -150 {}
N 2420 -225 2560 -225 {}
N 3220 -300 3260 -300 {}
N 3260 -300 3260 -150 {}
N 3260 -150 3260 140 {}
N 3220 -150 3260 -150 {}
N 2420 140 3260 140 {}
N 2700 -240 2700 -380 {}
N 2700 -380 2940 -380 {}
N 2940 -380 3400 -380 {}
N 2940 -380 2940 -300 {}
N 2940 -300 2960 -300 {}
N 2700 -240 2700 -60 {}
N 2700 -60 3120 -60 {}
N 3120 -60 3120 0 {}
N 3120 0 3140 0 {}
N 3180 -240 3400 -240 {}
N 3080 -240 3080 -360 {}
N 3080 -360 2860 -360 {}
N 2860 -360 2860 -300 {}
N 2860 -300 2840 -300 {}
N 3080 -240 3080 -90 {}
N 3080 -90 2680 -90 {}
N 2680 -90 2680 0 {}
N 2680 0 2660 0 {}
T {MB 8/1, 4 fingers of 2 um like every mirror} -110 -550 0 0 0.2 0.2 {}
T {ib_cmp 9.7 uA at tt, 8 to 16 uA from the bias cell} -110 -530 0 0 0.2 0.2 {layer=4}
T {MT1 20/1, 2.5 times ib_cmp} 400 -550 0 0 0.2 0.2 {}
T {24 uA at tt, more takes the cascodes} 400 -530 0 0 0.2 0.2 {layer=4}
T {out of saturation at ff_hot} 400 -510 0 0 0.2 0.2 {layer=4}
T {MA1, MA2 40/0.5, 16 fingers} -110 -310 0 0 0.2 0.2 {}
T {20 um2 each, sets the offset} -110 -290 0 0 0.2 0.2 {}
T {12 uA a side at tt} -110 -200 0 0 0.2 0.2 {layer=4}
T {MC1, MC2 20/0.5, gate at ground} -110 -80 0 0 0.2 0.2 {}
T {keeps the kickback off the inputs} -110 -60 0 0 0.2 0.2 {}
T {0.5 um for a higher threshold} -110 -40 0 0 0.2 0.2 {}
T {R1, R2 rppd 1/54, 14 kohm} -110 140 0 0 0.2 0.2 {}
T {matches far better than rhigh} -110 160 0 0 0.2 0.2 {}
T {first_n 0.17 V at tt} -110 180 0 0 0.2 0.2 {layer=4}
T {MT2 20/1, 2.5 times ib_cmp} 1120 -550 0 0 0.2 0.2 {}
T {24 uA at tt} 1120 -530 0 0 0.2 0.2 {layer=4}
T {MA3, MA4 16/0.5, 8 fingers} 640 -240 0 0 0.2 0.2 {}
T {second stage, wide for gain} 640 -220 0 0 0.2 0.2 {}
T {13 in all with the first's 3.4 at tt} 640 -200 0 0 0.2 0.2 {}
T {12 uA a side at tt} 640 -180 0 0 0.2 0.2 {layer=4}
T {R3, R4 rppd 1/77, 20 kohm} 640 240 0 0 0.2 0.2 {}
T {outputs at 0.17 to 0.34 V} 640 260 0 0 0.2 0.2 {}
T {suit the latch's pmos pair} 640 280 0 0 0.2 0.2 {}
T {MCP 2/0.13, MCN 1/0.13} 1360 -590 0 0 0.2 0.2 {}
T {drives tail and four resets} 1360 -570 0 0 0.2 0.2 {}
T {MT 4/0.13, on while clk is high} 1940 -550 0 0 0.2 0.2 {}
T {MINP, MINN 4/0.13, offset divided by the preamplifier's gain} 1660 -660 0 0 0.2 0.2 {}
T {4 um, since 8 um kicked the 20 kohm loads 345 mV} 1660 -640 0 0 0.2 0.2 {}
T {MLP1, MLP2, MLN1, MLN2 2/0.13} 1660 200 0 0 0.2 0.2 {}
T {outp rises when vinp > vinn} 1660 220 0 0 0.2 0.2 {}
T {no standing current, the tail is off while clk is low} 1660 240 0 0 0.2 0.2 {layer=4}
T {MRX1, MRX2, MRO1, MRO2 0.3/0.13} 1520 280 0 0 0.2 0.2 {}
T {resets to ground while clk is low} 1520 300 0 0 0.2 0.2 {}
T {MIP1, MIP2 1/0.13, MIN1, MIN2 0.5/0.13} 2260 -550 0 0 0.2 0.2 {}
T {equal loads on outp and outn in either latch state} 2260 -530 0 0 0.2 0.2 {}
T {MSP1 to MSP4, MSN1 to MSN4 1/0.13} 2580 200 0 0 0.2 0.2 {}
T {holds while both inputs are high} 2580 220 0 0 0.2 0.2 {}
