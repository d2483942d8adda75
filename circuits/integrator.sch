v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=az}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=az_b}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=rst}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=rst_b}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=gate}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=gate_b}
C {devices/opin.sym} -300 320 0 0 {name=p9 lab=vint}
C {devices/opin.sym} -300 360 0 0 {name=p10 lab=vrst}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=ib_int}
C {devices/iopin.sym} -300 440 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -300 480 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M9 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=ib_int}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_int}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {10 uA from the bias block} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M10 l=0.5u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 0 {name=l5 lab=s1}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=ib_int}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
T {split tail, 120 uA each, wide for headroom at 1.08 V} 400 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M11 l=0.5u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 0 {name=l9 lab=s2}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=ib_int}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M12 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l13 lab=vb}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=ib_int}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l17 lab=vb}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 lab=vb}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l19 lab=vr}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l20 lab=vss}
T {replica of the followers, same density} 1480 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R1 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l21 lab=vr}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l22 lab=vss}
T {42k, vr near 0.39 V for the output cascodes at ss_cold} 1840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=M13 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l23 lab=vn}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l24 lab=ib_int}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=M17 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l27 lab=vn}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l28 lab=vn}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M18 l=1u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l32 lab=vb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l33 lab=vrst}
C {devices/lab_pin.sym} 20 300 0 0 {name=l34 lab=vss}
T {vrst follower, 480 uA: the resets of vint and the dump node move vrst little and briefly} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 300 0 0 {name=M19 l=1u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 270 0 0 {name=l35 lab=vrst}
C {devices/lab_pin.sym} 340 300 0 0 {name=l36 lab=vn}
C {devices/lab_pin.sym} 380 330 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 300 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l39 lab=vrst}
C {devices/lab_pin.sym} 720 330 0 0 {name=l40 lab=vss}
T {2 pF holds vrst through the reset} 760 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 300 0 0 {name=R3 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 270 0 0 {name=l41 lab=vrst}
C {devices/lab_pin.sym} 1080 330 0 0 {name=l43 lab=vaz}
T {vaz is vrst filtered, so follower mismatch never reaches the output level} 1120 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=C1 model=cap_cmim w=23.2e-6 l=23.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l49 lab=vaz}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 300 0 0 {name=M20 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 330 0 0 {name=l51 lab=vcn}
C {devices/lab_pin.sym} 2140 300 0 0 {name=l52 lab=ib_int}
C {devices/lab_pin.sym} 2180 270 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 300 0 0 {name=M21 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 270 0 0 {name=l55 lab=vcn}
C {devices/lab_pin.sym} 2500 300 0 0 {name=l56 lab=vcn}
C {devices/lab_pin.sym} 2540 330 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2540 300 0 0 {name=l58 lab=vss}
T {cascode gate, nc near 0.2 V keeps the mirrors saturated} 2560 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M22 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l59 lab=vcp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l60 lab=vn}
C {devices/lab_pin.sym} 20 630 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 600 0 0 {name=M23 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 630 0 0 {name=l63 lab=vcp}
C {devices/lab_pin.sym} 340 600 0 0 {name=l64 lab=vcp}
C {devices/lab_pin.sym} 380 570 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l66 lab=vdd}
T {cascode gate, pc about 0.15 V below vdd} 400 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 600 0 0 {name=C3 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l67 lab=inn}
C {devices/lab_pin.sym} 720 630 0 0 {name=l68 lab=gl}
T {1 pF coupling against 0.05 pF of gate} 760 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 600 0 0 {name=C4 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l69 lab=inp}
C {devices/lab_pin.sym} 1080 630 0 0 {name=l70 lab=gr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=M1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l71 lab=dl}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l72 lab=gl}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l73 lab=s1}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l74 lab=vdd}
T {input pair, moderate inversion for speed} 1480 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M2 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l75 lab=dr}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l76 lab=gr}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l77 lab=s2}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/rhigh.sym} 2160 600 0 0 {name=R2 w=8u l=2.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2160 570 0 0 {name=l79 lab=s1}
C {devices/lab_pin.sym} 2160 630 0 0 {name=l80 lab=s2}
T {rhigh degeneration, linear to +/-90 mV, its -2300 ppm/K raises Gm when hot, large for matching} 2200 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 600 0 0 {name=M35 l=0.3u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 570 0 0 {name=l81 lab=dl}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l82 lab=vcn}
C {devices/lab_pin.sym} 2540 630 0 0 {name=l83 lab=nl}
C {devices/lab_pin.sym} 2540 600 0 0 {name=l84 lab=vss}
T {wide-swing cascode mirrors, long for matching and low noise} 2560 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M3 l=0.8u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l85 lab=nl}
C {devices/lab_pin.sym} -20 900 0 0 {name=l86 lab=dl}
C {devices/lab_pin.sym} 20 930 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 900 0 0 {name=M36 l=0.3u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 870 0 0 {name=l89 lab=dr}
C {devices/lab_pin.sym} 340 900 0 0 {name=l90 lab=vcn}
C {devices/lab_pin.sym} 380 930 0 0 {name=l91 lab=nr}
C {devices/lab_pin.sym} 380 900 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=M4 l=0.8u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 0 {name=l93 lab=nr}
C {devices/lab_pin.sym} 700 900 0 0 {name=l94 lab=dr}
C {devices/lab_pin.sym} 740 930 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 740 900 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 900 0 0 {name=M5 l=0.8u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l97 lab=nm}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l98 lab=dl}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1100 900 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 900 0 0 {name=M37 l=0.3u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 870 0 0 {name=l101 lab=pm}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l102 lab=vcn}
C {devices/lab_pin.sym} 1460 930 0 0 {name=l103 lab=nm}
C {devices/lab_pin.sym} 1460 900 0 0 {name=l104 lab=vss}
T {2% wider than M5, trims the offset from the unequal cascode drains} 1840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=M8 l=0.8u w=32.75u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l105 lab=nc}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l106 lab=dr}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 900 0 0 {name=M24 l=0.3u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 870 0 0 {name=l109 lab=o}
C {devices/lab_pin.sym} 2140 900 0 0 {name=l110 lab=vcn}
C {devices/lab_pin.sym} 2180 930 0 0 {name=l111 lab=nc}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 900 0 0 {name=M38 l=0.2u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 930 0 0 {name=l113 lab=pm}
C {devices/lab_pin.sym} 2500 900 0 0 {name=l114 lab=vcp}
C {devices/lab_pin.sym} 2540 870 0 0 {name=l115 lab=pl}
C {devices/lab_pin.sym} 2540 900 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M6 l=0.2u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l117 lab=pl}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l118 lab=pm}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l120 lab=vdd}
T {wide PMOS mirror for swing at 1.08 V} 40 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1200 0 0 {name=M7 l=0.2u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1230 0 0 {name=l121 lab=pc}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l122 lab=pm}
C {devices/lab_pin.sym} 380 1170 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=M25 l=0.2u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l125 lab=o}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l126 lab=vcp}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l127 lab=pc}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1200 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l129 lab=gr}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l130 lab=az}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l131 lab=vaz}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l132 lab=vss}
T {auto-zero switches, minimum size for low injection} 1120 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l133 lab=gl}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l134 lab=az}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l135 lab=o}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l137 lab=gr}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l138 lab=az_b}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l139 lab=gr}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l140 lab=vss}
T {half-size dummies} 1840 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1200 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1170 0 0 {name=l141 lab=gl}
C {devices/lab_pin.sym} 2140 1200 0 0 {name=l142 lab=az_b}
C {devices/lab_pin.sym} 2180 1230 0 0 {name=l143 lab=gl}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1200 0 0 {name=M30 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1170 0 0 {name=l145 lab=dx}
C {devices/lab_pin.sym} 2500 1200 0 0 {name=l146 lab=gate_b}
C {devices/lab_pin.sym} 2540 1230 0 0 {name=l147 lab=o}
C {devices/lab_pin.sym} 2540 1200 0 0 {name=l148 lab=vss}
T {steering, NMOS and PMOS in each path} 2560 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M39 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l149 lab=dx}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l150 lab=gate}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l151 lab=o}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1500 0 0 {name=M31 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1470 0 0 {name=l153 lab=vint}
C {devices/lab_pin.sym} 340 1500 0 0 {name=l154 lab=gate}
C {devices/lab_pin.sym} 380 1530 0 0 {name=l155 lab=o}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1500 0 0 {name=M32 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1530 0 0 {name=l157 lab=vint}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l158 lab=gate_b}
C {devices/lab_pin.sym} 740 1470 0 0 {name=l159 lab=o}
C {devices/lab_pin.sym} 740 1500 0 0 {name=l160 lab=vdd}
T {PMOS sized for the net injection at vint} 760 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1500 0 0 {name=C5 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1470 0 0 {name=l161 lab=dump}
C {devices/lab_pin.sym} 1080 1530 0 0 {name=l162 lab=vss}
T {3 pF dump keeps the early-pulse leak near 2%; it is reset to vrst with vint and cut from o while the transconductor auto-zeroes} 1120 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1500 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1470 0 0 {name=l163 lab=vint}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l164 lab=rst}
C {devices/lab_pin.sym} 1460 1530 0 0 {name=l165 lab=vrst}
C {devices/lab_pin.sym} 1460 1500 0 0 {name=l166 lab=vss}
T {reset to vrst} 1480 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1500 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l167 lab=vint}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l168 lab=rst_b}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l169 lab=vrst}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l170 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2160 1500 0 0 {name=C6 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 1470 0 0 {name=l171 lab=vint}
C {devices/lab_pin.sym} 2160 1530 0 0 {name=l172 lab=vss}
T {24 fF, most of the 0.2 pF is the output node itself} 2200 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1500 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2520 1470 0 0 {name=l173 lab=vint}
C {devices/lab_pin.sym} 2520 1530 0 0 {name=l174 lab=vss}
T {wire to the comparator} 2560 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l175 lab=vrst}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M40 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l201 lab=dump}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l202 lab=rst_b}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l203 lab=dx}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2100 0 0 {name=M41 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 2130 0 0 {name=l205 lab=dump}
C {devices/lab_pin.sym} 340 2100 0 0 {name=l206 lab=rst}
C {devices/lab_pin.sym} 380 2070 0 0 {name=l207 lab=dx}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l208 lab=vdd}
T {dump path open while reset and auto-zero are asserted} 40 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2100 0 0 {name=M42 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2070 0 0 {name=l209 lab=dump}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l210 lab=rst}
C {devices/lab_pin.sym} 740 2130 0 0 {name=l211 lab=vrst}
C {devices/lab_pin.sym} 740 2100 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2100 0 0 {name=M43 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2130 0 0 {name=l213 lab=dump}
C {devices/lab_pin.sym} 1060 2100 0 0 {name=l214 lab=rst_b}
C {devices/lab_pin.sym} 1100 2070 0 0 {name=l215 lab=vrst}
C {devices/lab_pin.sym} 1100 2100 0 0 {name=l216 lab=vdd}
T {dump node reset to vrst with vint, so no frame inherits its charge} 760 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2100 0 0 {name=M44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 2070 0 0 {name=l217 lab=cz}
C {devices/lab_pin.sym} 1420 2100 0 0 {name=l218 lab=rst}
C {devices/lab_pin.sym} 1460 2130 0 0 {name=l219 lab=o}
C {devices/lab_pin.sym} 1460 2100 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2100 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l221 lab=cz}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l222 lab=rst_b}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l223 lab=o}
C {devices/lab_pin.sym} 1820 2100 0 0 {name=l224 lab=vdd}
T {1 pF on o while it auto-zeroes, in place of the dump node; it holds the same level every frame} 1480 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=C9 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l225 lab=cz}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l226 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 2400 0 0 {name=C10 model=cap_cmim w=46.5e-6 l=46.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 2370 0 0 {name=l227 lab=vb}
C {devices/lab_pin.sym} 360 2430 0 0 {name=l228 lab=vss}
T {3.2 pF to vss and 0.8 pF to vdd on the follower gate: the reset currents do not reach the bias line, and vrst follows vdd as vint does} 400 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 2400 0 0 {name=C12 model=cap_cmim w=23.2e-6 l=23.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2370 0 0 {name=l301 lab=vb}
C {devices/lab_pin.sym} 720 2430 0 0 {name=l302 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1080 2400 0 0 {name=C13 model=cap_cmim w=11.6e-6 l=11.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 2370 0 0 {name=l303 lab=vaz}
C {devices/lab_pin.sym} 1080 2430 0 0 {name=l304 lab=vdd}
T {vaz: 0.8 pF to vss and 0.2 pF to vdd, the same share as vb} 1120 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2400 0 0 {name=M46 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 2370 0 0 {name=l305 lab=vint}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l306 lab=gate_b}
C {devices/lab_pin.sym} 1460 2430 0 0 {name=l307 lab=vint}
C {devices/lab_pin.sym} 1460 2400 0 0 {name=l308 lab=vss}
T {dummy for the vint steering NMOS: it takes back the charge that M31 leaves on vint when the gate closes; 0.8 um centres the pedestal of frames after strong echoes at ff_cold} 1480 2320 0 0 0.2 0.2 {}
