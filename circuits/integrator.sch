v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clock phases from the sequencer} -200 -10 0 0 0.2 0.2 {}
T {M9 4/0.5, 10 uA from the bias block} 60 -680 0 0 0.2 0.2 {}
T {M12 4/0.5} 280 -620 0 0 0.2 0.2 {}
T {M13 4/0.5} 440 -620 0 0 0.2 0.2 {}
T {M20 4/0.5} 600 -620 0 0 0.2 0.2 {}
T {M16 2/1, replica of the followers, same density} 60 230 0 0 0.2 0.2 {}
T {M17 2/1} 60 260 0 0 0.2 0.2 {}
T {M21 2/5, cascode gate, nc near 0.2 V keeps the mirrors saturated} 60 290 0 0 0.2 0.2 {}
T {M22 2/1 and M23 2/1, cascode gate, pc about 0.15 V below vdd} 60 320 0 0 0.2 0.2 {}
T {R1 rppd 0.5/80, 42k, vr near 0.39 V for the output cascodes at ss_cold} 60 350 0 0 0.2 0.2 {}
T {10 uA in each bias branch} 280 -590 0 0 0.2 0.2 {}
T {M18 and M19 96/1, vrst follower, 480 uA: the resets of vint and the dump node move vrst little and briefly} 960 -720 0 0 0.2 0.2 {}
T {494 uA} 1040 -240 0 0 0.2 0.2 {}
T {C2 36 um, 2 pF holds vrst through the reset} 1060 -90 0 0 0.2 0.2 {}
T {C10 46.5 um and C12 23.2 um, 3.2 pF to vss and 0.8 pF to vdd on the follower gate:} 1240 -560 0 0 0.2 0.2 {}
T {the reset currents do not reach the bias line, and vrst follows vdd as vint does} 1240 -530 0 0 0.2 0.2 {}
T {C3 and C4 26 um, 1 pF coupling against 0.05 pF of gate} 1520 -440 0 0 0.2 0.2 {}
T {M26 and M27 1/0.13, auto-zero switches, minimum size for low injection} 1660 0 0 0 0.2 0.2 {}
T {M28 and M29 0.5/0.13, half-size dummies} 1660 30 0 0 0.2 0.2 {}
T {R3 rppd 0.5/10: vaz is vrst filtered, so follower mismatch never reaches the output level} 2060 180 0 0 0.2 0.2 {}
T {C1 23.2 um and C13 11.6 um, vaz: 0.8 pF to vss and 0.2 pF to vdd, the same share as vb} 2060 210 0 0 0.2 0.2 {}
T {M10 and M11 48/0.5, split tail, 120 uA each, wide for headroom at 1.08 V} 2500 -770 0 0 0.2 0.2 {}
T {115 uA} 2630 -470 0 0 0.2 0.2 {}
T {115 uA} 2920 -470 0 0 0.2 0.2 {}
T {M1 and M2 40/0.13, input pair, moderate inversion for speed} 2500 -740 0 0 0.2 0.2 {}
T {R2 rhigh 8/1.2, degeneration, halved after extraction to make up for the wiring on o and vint, its -2300 ppm/K raises Gm when hot, wide for matching} 2500 -710 0 0 0.2 0.2 {}
T {M35, M36, M37, M24 48/0.3 and M3, M4, M5 16/0.4, wide-swing cascode mirrors, short so that their gates set little lag} 2300 200 0 0 0.2 0.2 {}
T {M6, M7, M38, M25 80/0.2, wide PMOS mirror for swing at 1.08 V} 3100 -770 0 0 0.2 0.2 {}
T {M8 16.4/0.4, 2.5% wider than M5, trims the offset from the unequal cascode drains} 3100 200 0 0 0.2 0.2 {}
T {118 uA} 2330 -470 0 0 0.2 0.2 {}
T {118 uA} 3230 -470 0 0 0.2 0.2 {}
T {M44 and M45 2/0.13 with C9 26 um: 1 pF on o while it auto-zeroes,} 3380 180 0 0 0.2 0.2 {}
T {in place of the dump node; it holds the same level every frame} 3380 210 0 0 0.2 0.2 {}
T {M30, M39, M31, M32 4/0.13, steering, NMOS and PMOS in each path;} 3780 -380 0 0 0.2 0.2 {}
T {PMOS sized for the net injection at vint} 3780 -350 0 0 0.2 0.2 {}
T {M46 0.8/0.13, dummy for the vint steering NMOS: it takes back the charge that M31 leaves} 4200 240 0 0 0.2 0.2 {}
T {on vint when the gate closes; 0.8 um centres the pedestal of frames after strong echoes at ff_cold} 4200 270 0 0 0.2 0.2 {}
T {M33 and M34 1/0.13, reset to vrst} 4420 190 0 0 0.2 0.2 {}
T {C6 6.5 um, 24 fF, most of the 0.2 pF} 4760 -40 0 0 0.2 0.2 {}
T {is the output node itself} 4760 -10 0 0 0.2 0.2 {}
T {M40 to M43 4/0.13, dump path open while reset and auto-zero are asserted;} 4220 -380 0 0 0.2 0.2 {}
T {dump node reset to vrst with vint, so no frame inherits its charge} 4220 -350 0 0 0.2 0.2 {}
T {C5 45 um, 3 pF dump keeps the early-pulse leak near 2%; it is reset to vrst with vint} 4600 -690 0 0 0.2 0.2 {}
T {and cut from o while the transconductor auto-zeroes} 4600 -660 0 0 0.2 0.2 {}
T {operating currents at tt in the auto-zero state} -200 -760 0 0 0.3 0.3 {}
N 160 -550 160 -640 {}
N 160 -490 160 -440 {}
N 160 -440 100 -440 {}
N 100 -440 100 -520 {}
N 100 -520 120 -520 {}
N 40 -440 100 -440 {}
N 320 -550 320 -640 {}
N 320 -490 320 -400 {}
N 320 -400 320 -330 {}
N 320 -400 260 -400 {}
N 260 -400 260 -300 {}
N 260 -300 280 -300 {}
N 320 -400 380 -400 {}
N 320 -270 320 -200 {}
N 320 -200 320 120 {}
N 320 180 320 360 {}
N 480 -550 480 -640 {}
N 480 -490 480 -400 {}
N 480 -400 480 -330 {}
N 480 -400 420 -400 {}
N 420 -400 420 -300 {}
N 420 -300 440 -300 {}
N 480 -400 540 -400 {}
N 480 -270 480 360 {}
N 640 -550 640 -640 {}
N 640 -490 640 -400 {}
N 640 -400 640 -330 {}
N 640 -400 580 -400 {}
N 580 -400 580 -300 {}
N 580 -300 600 -300 {}
N 640 -400 700 -400 {}
N 640 -270 640 360 {}
N 800 -270 800 360 {}
N 800 -550 800 -640 {}
N 800 -490 800 -400 {}
N 800 -400 800 -330 {}
N 800 -400 740 -400 {}
N 740 -400 740 -520 {}
N 740 -520 760 -520 {}
N 800 -400 860 -400 {}
N 1020 -330 1020 -640 {}
N 1020 -70 1020 360 {}
N 1020 -270 1020 -200 {}
N 1020 -200 1020 -130 {}
N 1020 -200 1100 -200 {}
N 1100 -200 1200 -200 {}
N 1100 -140 1100 360 {}
N 1260 -330 1300 -330 {}
N 1300 -330 1340 -330 {}
N 1260 -270 1260 360 {}
N 1340 -390 1340 -640 {}
N 1500 -240 1570 -240 {}
N 1500 -360 1570 -360 {}
N 1630 -240 1720 -240 {}
N 1720 -240 1820 -240 {}
N 1820 -240 1850 -240 {}
N 1850 -240 2560 -240 {}
N 2560 -240 2560 -320 {}
N 1630 -360 1960 -360 {}
N 1960 -360 1990 -360 {}
N 1990 -360 2100 -360 {}
N 2100 -360 3040 -360 {}
N 3040 -360 3040 -320 {}
N 1720 -130 1720 -240 {}
N 1820 -130 1820 -240 {}
N 1820 -70 1820 -40 {}
N 1820 -40 1850 -40 {}
N 1850 -40 1850 -240 {}
N 1960 -130 1960 -360 {}
N 1960 -70 1960 -40 {}
N 1960 -40 1990 -40 {}
N 1990 -40 1990 -360 {}
N 2100 -130 2100 -360 {}
N 2100 -70 2100 40 {}
N 2100 40 2100 70 {}
N 2100 40 2180 40 {}
N 2180 40 2260 40 {}
N 2100 130 2100 360 {}
N 2620 -550 2620 -640 {}
N 2980 -550 2980 -640 {}
N 2620 -490 2620 -420 {}
N 2620 -420 2620 -350 {}
N 2620 -420 2770 -420 {}
N 2980 -490 2980 -420 {}
N 2980 -420 2980 -350 {}
N 2830 -420 2980 -420 {}
N 2560 -320 2580 -320 {}
N 3040 -320 3020 -320 {}
N 2620 -290 2620 -200 {}
N 2620 -200 2620 -130 {}
N 2620 -200 2540 -200 {}
N 2540 -200 2540 100 {}
N 2540 100 2580 100 {}
N 2980 -290 2980 -200 {}
N 2980 -200 2980 -130 {}
N 2980 -200 3060 -200 {}
N 3060 -200 3060 100 {}
N 3060 100 3020 100 {}
N 2620 -70 2620 0 {}
N 2620 0 2620 70 {}
N 2980 -70 2980 0 {}
N 2980 0 2980 70 {}
N 2620 130 2620 360 {}
N 2980 130 2980 360 {}
N 2380 -550 2380 -640 {}
N 3220 -550 3220 -640 {}
N 2380 -490 2380 -420 {}
N 2380 -420 2380 -350 {}
N 2380 -290 2380 -200 {}
N 2380 -200 2380 -130 {}
N 2380 -200 2460 -200 {}
N 2460 -200 2460 -520 {}
N 2460 -520 2420 -520 {}
N 2460 -520 2460 -590 {}
N 2460 -590 3140 -590 {}
N 3140 -590 3140 -520 {}
N 3140 -520 3180 -520 {}
N 2380 -70 2380 0 {}
N 2380 0 2380 70 {}
N 2540 100 2420 100 {}
N 3220 -490 3220 -420 {}
N 3220 -420 3220 -350 {}
N 3220 -70 3220 0 {}
N 3220 0 3220 70 {}
N 3060 100 3180 100 {}
N 2380 130 2380 360 {}
N 3220 130 3220 360 {}
N 3220 -290 3220 -200 {}
N 3220 -200 3220 -130 {}
N 3220 -200 3320 -200 {}
N 3320 -200 3420 -200 {}
N 3420 -200 3660 -200 {}
N 3660 -200 3860 -200 {}
N 3860 -200 4100 -200 {}
N 3320 -200 3320 300 {}
N 3320 300 1720 300 {}
N 1720 300 1720 -70 {}
N 3420 -110 3420 -200 {}
N 3660 -110 3660 -200 {}
N 3860 -110 3860 -200 {}
N 4100 -110 4100 -200 {}
N 3860 -290 3860 -200 {}
N 4100 -290 4100 -200 {}
N 3420 -50 3420 40 {}
N 3420 40 3540 40 {}
N 3540 40 3660 40 {}
N 3660 40 3660 -50 {}
N 3540 40 3540 70 {}
N 3540 130 3540 360 {}
N 3860 -50 3860 40 {}
N 3860 40 4100 40 {}
N 4100 40 4280 40 {}
N 4280 40 4320 40 {}
N 4320 40 4480 40 {}
N 4480 40 4620 40 {}
N 4620 40 4800 40 {}
N 4800 40 4960 40 {}
N 4100 -50 4100 40 {}
N 4280 70 4280 40 {}
N 4280 130 4280 160 {}
N 4280 160 4320 160 {}
N 4320 160 4320 40 {}
N 4480 70 4480 40 {}
N 4620 70 4620 40 {}
N 4800 100 4800 360 {}
N 3860 -350 3860 -420 {}
N 3860 -420 4100 -420 {}
N 4100 -420 4280 -420 {}
N 4280 -420 4280 -450 {}
N 4100 -350 4100 -420 {}
N 4280 -420 4440 -420 {}
N 4440 -420 4440 -450 {}
N 4280 -510 4280 -560 {}
N 4280 -560 4440 -560 {}
N 4440 -560 4640 -560 {}
N 4640 -560 4800 -560 {}
N 4800 -560 4920 -560 {}
N 4440 -510 4440 -560 {}
N 4640 -510 4640 -560 {}
N 4800 -510 4800 -560 {}
N -40 -640 160 -640 {}
N 160 -640 320 -640 {}
N 320 -640 480 -640 {}
N 480 -640 640 -640 {}
N 640 -640 800 -640 {}
N 800 -640 1020 -640 {}
N 1020 -640 1340 -640 {}
N 1340 -640 2380 -640 {}
N 2380 -640 2620 -640 {}
N 2620 -640 2980 -640 {}
N 2980 -640 3220 -640 {}
N -40 360 320 360 {}
N 320 360 480 360 {}
N 480 360 640 360 {}
N 640 360 800 360 {}
N 800 360 1020 360 {}
N 1020 360 1100 360 {}
N 1100 360 1260 360 {}
N 1260 360 2100 360 {}
N 2100 360 2380 360 {}
N 2380 360 2620 360 {}
N 2620 360 2980 360 {}
N 2980 360 3220 360 {}
N 3220 360 3540 360 {}
N 3540 360 4800 360 {}
C {devices/ipin.sym} 1500 -360 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 1500 -240 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -160 40 0 0 {name=p3 lab=az}
C {devices/ipin.sym} -160 80 0 0 {name=p4 lab=az_b}
C {devices/ipin.sym} -160 120 0 0 {name=p5 lab=rst}
C {devices/ipin.sym} -160 160 0 0 {name=p6 lab=rst_b}
C {devices/ipin.sym} -160 200 0 0 {name=p7 lab=gate}
C {devices/ipin.sym} -160 240 0 0 {name=p8 lab=gate_b}
C {devices/opin.sym} 4960 40 0 1 {name=p9 lab=vint}
C {devices/opin.sym} 1200 -200 0 1 {name=p10 lab=vrst}
C {devices/iopin.sym} 40 -440 0 0 {name=p11 lab=ib_int}
C {devices/iopin.sym} -40 -640 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -40 360 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -520 0 0 {name=M9 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 160 -520 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -520 0 0 {name=M12 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l3 lab=ib_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l5 lab=vb}
C {sg13g2_pr/rppd.sym} 320 150 0 0 {name=R1 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 320 -200 0 1 {name=l6 lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -520 0 0 {name=M13 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -520 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 440 -520 0 0 {name=l8 lab=ib_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -300 0 0 {name=M17 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 540 -400 0 1 {name=l10 lab=vn}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -520 0 0 {name=M20 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -520 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 600 -520 0 0 {name=l12 lab=ib_int}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -300 0 0 {name=M21 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 700 -400 0 1 {name=l14 lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -300 0 0 {name=M22 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l16 lab=vn}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -520 0 0 {name=M23 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -520 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 860 -400 0 1 {name=l18 lab=vcp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=M18 l=1u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l20 lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M19 l=1u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l22 lab=vn}
C {sg13g2_pr/cap_cmim.sym} 1100 -170 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1260 -300 0 0 {name=C10 model=cap_cmim w=46.5e-6 l=46.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1340 -360 2 0 {name=C12 model=cap_cmim w=23.2e-6 l=23.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 1 0 {name=l23 lab=vb}
C {sg13g2_pr/cap_cmim.sym} 1600 -240 3 0 {name=C3 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 -360 3 0 {name=C4 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -100 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1960 -100 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -100 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 -100 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l28 lab=az}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l29 lab=az_b}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l30 lab=az_b}
C {devices/lab_pin.sym} 2060 -100 0 0 {name=l31 lab=az}
C {devices/lab_wire.sym} 1720 -240 0 0 {name=l32 lab=gl}
C {devices/lab_wire.sym} 2100 -360 0 0 {name=l33 lab=gr}
C {sg13g2_pr/rppd.sym} 2180 10 0 0 {name=R3 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2100 100 0 0 {name=C1 model=cap_cmim w=23.2e-6 l=23.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2260 70 0 0 {name=C13 model=cap_cmim w=11.6e-6 l=11.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -20 3 0 {name=l34 lab=vrst}
C {devices/lab_wire.sym} 2100 40 0 1 {name=l35 lab=vaz}
C {devices/lab_pin.sym} 2260 100 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -520 0 0 {name=M10 l=0.5u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -520 0 1 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -520 0 1 {name=M11 l=0.5u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 -520 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -320 0 0 {name=M1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -320 0 1 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -320 0 1 {name=M2 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 -320 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/rhigh.sym} 2800 -420 3 0 {name=R2 w=8u l=1.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -100 0 0 {name=M35 l=0.3u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -100 0 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -100 0 1 {name=M36 l=0.3u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=M3 l=0.4u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 1 {name=M4 l=0.4u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 2580 -520 0 0 {name=l45 lab=ib_int}
C {devices/lab_pin.sym} 3020 -520 0 1 {name=l46 lab=ib_int}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l47 lab=vcn}
C {devices/lab_pin.sym} 3020 -100 0 1 {name=l48 lab=vcn}
C {devices/lab_wire.sym} 2620 -420 0 1 {name=l49 lab=s1}
C {devices/lab_wire.sym} 2980 -420 0 0 {name=l50 lab=s2}
C {devices/lab_wire.sym} 2620 -200 0 1 {name=l51 lab=dl}
C {devices/lab_wire.sym} 2980 -200 0 0 {name=l52 lab=dr}
C {devices/lab_wire.sym} 2620 0 0 1 {name=l53 lab=nl}
C {devices/lab_wire.sym} 2980 0 0 0 {name=l54 lab=nr}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -520 0 1 {name=M6 l=0.2u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 -520 0 0 {name=l55 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -320 0 1 {name=M38 l=0.2u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 -320 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 1 {name=M37 l=0.3u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l57 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 1 {name=M5 l=0.4u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -520 0 0 {name=M7 l=0.2u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -520 0 1 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -320 0 0 {name=M25 l=0.2u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -320 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -100 0 0 {name=M24 l=0.3u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l61 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 100 0 0 {name=M8 l=0.4u w=16.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2420 -320 0 1 {name=l63 lab=vcp}
C {devices/lab_pin.sym} 3180 -320 0 0 {name=l64 lab=vcp}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l65 lab=vcn}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l66 lab=vcn}
C {devices/lab_wire.sym} 2380 -420 0 0 {name=l67 lab=pl}
C {devices/lab_wire.sym} 2380 -200 0 0 {name=l68 lab=pm}
C {devices/lab_wire.sym} 2380 0 0 0 {name=l69 lab=nm}
C {devices/lab_wire.sym} 3220 -420 0 1 {name=l70 lab=pc}
C {devices/lab_wire.sym} 3220 0 0 1 {name=l71 lab=nc}
C {devices/lab_wire.sym} 3320 -200 0 0 {name=l72 lab=o}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 -80 2 0 {name=M44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -80 0 0 {name=l73 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 -80 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3660 -80 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 -80 2 0 {name=M31 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3860 -80 0 0 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 -80 0 0 {name=M32 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4100 -80 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 -320 2 0 {name=M39 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3860 -320 0 0 {name=l77 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 -320 0 0 {name=M30 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4100 -320 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 3460 -80 0 1 {name=l79 lab=rst}
C {devices/lab_pin.sym} 3620 -80 0 0 {name=l80 lab=rst_b}
C {devices/lab_pin.sym} 3900 -80 0 1 {name=l81 lab=gate}
C {devices/lab_pin.sym} 4060 -80 0 0 {name=l82 lab=gate_b}
C {devices/lab_pin.sym} 3900 -320 0 1 {name=l83 lab=gate}
C {devices/lab_pin.sym} 4060 -320 0 0 {name=l84 lab=gate_b}
C {sg13g2_pr/cap_cmim.sym} 3540 100 0 0 {name=C9 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} 3420 40 0 0 {name=l85 lab=cz}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 100 0 0 {name=M46 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4280 100 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 100 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4480 100 0 1 {name=l87 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 100 2 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 100 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 4800 70 0 0 {name=C6 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4240 100 0 0 {name=l89 lab=gate_b}
C {devices/lab_pin.sym} 4440 100 0 0 {name=l90 lab=rst}
C {devices/lab_pin.sym} 4660 100 0 1 {name=l91 lab=rst_b}
C {devices/lab_pin.sym} 4480 130 0 1 {name=l92 lab=vrst}
C {devices/lab_pin.sym} 4620 130 0 1 {name=l93 lab=vrst}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 -480 0 0 {name=M40 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4280 -480 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4460 -480 2 0 {name=M41 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4440 -480 0 0 {name=l95 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 -480 0 0 {name=M42 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4640 -480 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4820 -480 2 0 {name=M43 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4800 -480 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 4240 -480 0 0 {name=l98 lab=rst_b}
C {devices/lab_pin.sym} 4480 -480 0 1 {name=l99 lab=rst}
C {devices/lab_pin.sym} 4600 -480 0 0 {name=l100 lab=rst}
C {devices/lab_pin.sym} 4840 -480 0 1 {name=l101 lab=rst_b}
C {devices/lab_wire.sym} 3860 -420 0 0 {name=l102 lab=dx}
C {devices/lab_pin.sym} 4640 -450 0 1 {name=l103 lab=vrst}
C {devices/lab_pin.sym} 4800 -450 0 1 {name=l104 lab=vrst}
C {sg13g2_pr/cap_cmim.sym} 4920 -530 0 0 {name=C5 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} 4640 -560 0 0 {name=l105 lab=dump}
C {devices/lab_pin.sym} 4920 -500 0 1 {name=l106 lab=vss}
