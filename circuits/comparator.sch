v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=vinp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=vinn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=dout}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=dout_b}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=ib_cmp}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 0 0 0 {name=MB l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -880 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -920 0 0 0 {name=l2 lab=ib_cmp}
C {devices/lab_pin.sym} -880 30 0 0 {name=l3 lab=ib_cmp}
C {devices/lab_pin.sym} -880 0 0 0 {name=l4 lab=vdd}
T {8 to 16 uA from the bias cell, 2 um fingers for every mirror} -860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 0 0 0 {name=MT1 l=1u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -720 0 0 0 {name=l8 lab=ib_cmp}
C {devices/lab_pin.sym} -680 30 0 0 {name=l9 lab=tail1}
C {devices/lab_pin.sym} -680 0 0 0 {name=l10 lab=vdd}
T {2.5 times ib_cmp, 24 uA at tt; more takes the cascodes out of saturation at ff_hot} -660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 200 0 0 {name=MA1 l=0.5u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 170 0 0 {name=l11 lab=tail1}
C {devices/lab_pin.sym} -820 200 0 0 {name=l12 lab=vinp}
C {devices/lab_pin.sym} -780 230 0 0 {name=l13 lab=casc_n}
C {devices/lab_pin.sym} -780 200 0 0 {name=l14 lab=tail1}
T {20 um2 each, sets the offset} -760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 200 0 0 {name=MA2 l=0.5u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 170 0 0 {name=l15 lab=tail1}
C {devices/lab_pin.sym} -620 200 0 0 {name=l16 lab=vinn}
C {devices/lab_pin.sym} -580 230 0 0 {name=l17 lab=casc_p}
C {devices/lab_pin.sym} -580 200 0 0 {name=l18 lab=tail1}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 400 0 0 {name=MC1 l=0.5u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 370 0 0 {name=l19 lab=casc_n}
C {devices/lab_pin.sym} -820 400 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} -780 430 0 0 {name=l21 lab=first_n}
C {devices/lab_pin.sym} -780 400 0 0 {name=l22 lab=vdd}
T {gate at ground, keeps the kickback off the inputs; 0.5 um for a higher threshold} -760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 400 0 0 {name=MC2 l=0.5u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 370 0 0 {name=l23 lab=casc_p}
C {devices/lab_pin.sym} -620 400 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} -580 430 0 0 {name=l25 lab=first_p}
C {devices/lab_pin.sym} -580 400 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/rppd.sym} -800 600 0 0 {name=R1 w=1e-6 l=54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -800 570 0 0 {name=l27 lab=first_n}
C {devices/lab_pin.sym} -800 630 0 0 {name=l28 lab=vss}
T {14 kohm rppd, matches far better than rhigh; first_n 0.17 V at tt} -760 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 600 0 0 {name=R2 w=1e-6 l=54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -600 570 0 0 {name=l29 lab=first_p}
C {devices/lab_pin.sym} -600 630 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MT2 l=1u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -420 0 0 0 {name=l32 lab=ib_cmp}
C {devices/lab_pin.sym} -380 30 0 0 {name=l33 lab=tail2}
C {devices/lab_pin.sym} -380 0 0 0 {name=l34 lab=vdd}
T {2.5 times ib_cmp} -360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 200 0 0 {name=MA3 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 170 0 0 {name=l35 lab=tail2}
C {devices/lab_pin.sym} -520 200 0 0 {name=l36 lab=first_p}
C {devices/lab_pin.sym} -480 230 0 0 {name=l37 lab=pre_n}
C {devices/lab_pin.sym} -480 200 0 0 {name=l38 lab=tail2}
T {second stage, wide for gain; 13 in all with the first's 3.4 at tt} -460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 200 0 0 {name=MA4 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 170 0 0 {name=l39 lab=tail2}
C {devices/lab_pin.sym} -320 200 0 0 {name=l40 lab=first_n}
C {devices/lab_pin.sym} -280 230 0 0 {name=l41 lab=pre_p}
C {devices/lab_pin.sym} -280 200 0 0 {name=l42 lab=tail2}
C {sg13g2_pr/rppd.sym} -500 600 0 0 {name=R3 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -500 570 0 0 {name=l43 lab=pre_n}
C {devices/lab_pin.sym} -500 630 0 0 {name=l44 lab=vss}
T {20 kohm, outputs at 0.17 to 0.34 V suit the latch's pmos pair} -460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 600 0 0 {name=R4 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 570 0 0 {name=l45 lab=pre_p}
C {devices/lab_pin.sym} -300 630 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l48 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l49 lab=clk_b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l50 lab=vdd}
T {drives tail and four resets} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l51 lab=clk_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l52 lab=clk}
C {devices/lab_pin.sym} 20 230 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MT l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l56 lab=clk_b}
C {devices/lab_pin.sym} 320 30 0 0 {name=l57 lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l58 lab=vdd}
T {on while clk is high} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MINP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l59 lab=tail}
C {devices/lab_pin.sym} 180 200 0 0 {name=l60 lab=pre_p}
C {devices/lab_pin.sym} 220 230 0 0 {name=l61 lab=xp}
C {devices/lab_pin.sym} 220 200 0 0 {name=l62 lab=vdd}
T {offset divided by the preamplifier's gain; 4 um, since 8 um kicked the 20 kohm loads 345 mV} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MINN l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l63 lab=tail}
C {devices/lab_pin.sym} 380 200 0 0 {name=l64 lab=pre_n}
C {devices/lab_pin.sym} 420 230 0 0 {name=l65 lab=xn}
C {devices/lab_pin.sym} 420 200 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MLP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l67 lab=xp}
C {devices/lab_pin.sym} 180 400 0 0 {name=l68 lab=outp}
C {devices/lab_pin.sym} 220 430 0 0 {name=l69 lab=outn}
C {devices/lab_pin.sym} 220 400 0 0 {name=l70 lab=vdd}
T {latch} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MLP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l71 lab=xn}
C {devices/lab_pin.sym} 380 400 0 0 {name=l72 lab=outn}
C {devices/lab_pin.sym} 420 430 0 0 {name=l73 lab=outp}
C {devices/lab_pin.sym} 420 400 0 0 {name=l74 lab=vdd}
T {outp rises when vinp > vinn} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MLN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l75 lab=outn}
C {devices/lab_pin.sym} 180 600 0 0 {name=l76 lab=outp}
C {devices/lab_pin.sym} 220 630 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MLN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l79 lab=outp}
C {devices/lab_pin.sym} 380 600 0 0 {name=l80 lab=outn}
C {devices/lab_pin.sym} 420 630 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MRX1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l83 lab=xp}
C {devices/lab_pin.sym} 580 200 0 0 {name=l84 lab=clk_b}
C {devices/lab_pin.sym} 620 230 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l86 lab=vss}
T {resets to ground while clk is low} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MRX2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l87 lab=xn}
C {devices/lab_pin.sym} 780 200 0 0 {name=l88 lab=clk_b}
C {devices/lab_pin.sym} 820 230 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MRO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l91 lab=outn}
C {devices/lab_pin.sym} 580 600 0 0 {name=l92 lab=clk_b}
C {devices/lab_pin.sym} 620 630 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MRO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l95 lab=outp}
C {devices/lab_pin.sym} 780 600 0 0 {name=l96 lab=clk_b}
C {devices/lab_pin.sym} 820 630 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l100 lab=outp}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l101 lab=set_b}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l102 lab=vdd}
T {equal loads on outp and outn in either latch state} 1140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l103 lab=set_b}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l104 lab=outp}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l108 lab=outn}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l109 lab=reset_b}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l111 lab=reset_b}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l112 lab=outn}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l116 lab=set_b}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l117 lab=dout}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l118 lab=vdd}
T {holds while both inputs are high} 1440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l120 lab=dout_b}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l121 lab=dout}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l123 lab=dout}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l124 lab=set_b}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l125 lab=sn1}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l127 lab=sn1}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l128 lab=dout_b}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MSP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l132 lab=reset_b}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l133 lab=dout_b}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MSP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l136 lab=dout}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l137 lab=dout_b}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MSN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l139 lab=dout_b}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l140 lab=reset_b}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l141 lab=sn2}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=MSN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l143 lab=sn2}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l144 lab=dout}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l147 lab=dout}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l148 lab=vss}
T {wire to the sequencer} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 200 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l149 lab=dout_b}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l150 lab=vss}
