v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=bias_en}
C {opin.sym} -400 -320 0 0 {name=p3 lab=vn}
C {opin.sym} -400 -280 0 0 {name=p4 lab=vp}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=bias_en}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {enable inverter, minimum} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=bias_en}
C {lab_pin.sym} 540 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
T {enable inverter, minimum} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=rtop}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {reference switch, small drop at 10 uA} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 0 0 0 {name=R1 w=0.5u l=154u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -30 0 0 {name=l13 lab=rtop}
C {lab_pin.sym} 1160 30 0 0 {name=l14 lab=nb}
T {about 10 uA, sets amplifier speed only} 1200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 1460 0 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 1500 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1500 0 0 0 {name=l18 lab=vss}
T {tail reference diode} 1520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M7 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 lab=tailx}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l22 lab=vss}
T {tail 4x reference, wide for the 0.3*VDD input} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M8 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l23 lab=ldx}
C {lab_pin.sym} 180 200 0 0 {name=l24 lab=x}
C {lab_pin.sym} 220 230 0 0 {name=l25 lab=tailx}
C {lab_pin.sym} 220 200 0 0 {name=l26 lab=vss}
T {weak inversion pair for low common mode} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M9 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l27 lab=gx}
C {lab_pin.sym} 500 200 0 0 {name=l28 lab=vctrl}
C {lab_pin.sym} 540 230 0 0 {name=l29 lab=tailx}
C {lab_pin.sym} 540 200 0 0 {name=l30 lab=vss}
T {weak inversion pair for low common mode} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l31 lab=ldx}
C {lab_pin.sym} 820 200 0 0 {name=l32 lab=ldx}
C {lab_pin.sym} 860 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 860 200 0 0 {name=l34 lab=vdd}
T {load mirror} 880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 230 0 0 {name=l35 lab=gx}
C {lab_pin.sym} 1140 200 0 0 {name=l36 lab=ldx}
C {lab_pin.sym} 1180 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=vdd}
T {load mirror} 1200 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 200 0 0 {name=C1 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=l39 lab=gx}
C {lab_pin.sym} 1480 230 0 0 {name=l40 lab=vdd}
T {dominant pole of the vctrl loop} 1520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M12 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l41 lab=x}
C {lab_pin.sym} 1780 200 0 0 {name=l42 lab=gx}
C {lab_pin.sym} 1820 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1820 200 0 0 {name=l44 lab=vdd}
T {carries 4 legs, long for output resistance} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R2 w=1u l=36.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l45 lab=x}
C {lab_pin.sym} 200 430 0 0 {name=l46 lab=vss}
T {4 R_s, so vctrl over R2 is 4 leg units} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=M13 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l47 lab=vn}
C {lab_pin.sym} 500 400 0 0 {name=l48 lab=gx}
C {lab_pin.sym} 540 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l50 lab=vdd}
T {copy of M12 into the vn diode} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=M35 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 0 {name=l51 lab=vq}
C {lab_pin.sym} 820 400 0 0 {name=l52 lab=gx}
C {lab_pin.sym} 860 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 860 400 0 0 {name=l54 lab=vdd}
T {second copy, keeps the vn load out of the vp path} 880 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 400 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 430 0 0 {name=l55 lab=stop}
C {lab_pin.sym} 1140 400 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 1180 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=vdd}
T {string switch, 0.2 % of the string} 1200 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 400 0 0 {name=R3 w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 370 0 0 {name=l59 lab=stop}
C {lab_pin.sym} 1480 430 0 0 {name=l60 lab=tap}
T {upper half of the string, 50 kohm} 1520 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=R4 w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l61 lab=tap}
C {lab_pin.sym} 1800 430 0 0 {name=l62 lab=vss}
T {lower half of the string, tap at VDD/2} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=R5 w=0.5u l=770u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l63 lab=tap}
C {lab_pin.sym} 200 630 0 0 {name=l64 lab=tapf}
T {filter resistor, pole near 60 kHz} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 600 0 0 {name=C2 w=63.2u l=63.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l65 lab=tapf}
C {lab_pin.sym} 520 630 0 0 {name=l66 lab=vss}
T {filter capacitor, 6 pF} 560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=M15 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l67 lab=tap}
C {lab_pin.sym} 820 600 0 0 {name=l68 lab=bias_en}
C {lab_pin.sym} 860 630 0 0 {name=l69 lab=byp}
C {lab_pin.sym} 860 600 0 0 {name=l70 lab=vss}
T {start-up bypass of R5, wide for the VDD/2 level} 880 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 600 0 0 {name=M16 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 570 0 0 {name=l71 lab=byp}
C {lab_pin.sym} 1140 600 0 0 {name=l72 lab=late}
C {lab_pin.sym} 1180 630 0 0 {name=l73 lab=tapf}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=vss}
T {start-up bypass of R5, wide for the VDD/2 level} 1200 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 600 0 0 {name=R6 w=0.5u l=385u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 570 0 0 {name=l75 lab=bias_en}
C {lab_pin.sym} 1480 630 0 0 {name=l76 lab=dly}
T {bypass timer, about 300 ns} 1520 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=C3 w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l77 lab=dly}
C {lab_pin.sym} 1800 630 0 0 {name=l78 lab=vss}
T {bypass timer, about 300 ns} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l79 lab=late}
C {lab_pin.sym} 180 800 0 0 {name=l80 lab=dly}
C {lab_pin.sym} 220 830 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l82 lab=vss}
T {bypass timer inverter} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 830 0 0 {name=l83 lab=late}
C {lab_pin.sym} 500 800 0 0 {name=l84 lab=dly}
C {lab_pin.sym} 540 770 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 540 800 0 0 {name=l86 lab=vdd}
T {bypass timer inverter} 560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l87 lab=tailf}
C {lab_pin.sym} 820 800 0 0 {name=l88 lab=nb}
C {lab_pin.sym} 860 830 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 860 800 0 0 {name=l90 lab=vss}
T {tail 2x reference} 880 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 800 0 0 {name=M20 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 770 0 0 {name=l91 lab=ldf}
C {lab_pin.sym} 1140 800 0 0 {name=l92 lab=xf}
C {lab_pin.sym} 1180 830 0 0 {name=l93 lab=tailf}
C {lab_pin.sym} 1180 800 0 0 {name=l94 lab=vss}
T {input pair} 1200 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 800 0 0 {name=M21 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l95 lab=gf}
C {lab_pin.sym} 1460 800 0 0 {name=l96 lab=tapf}
C {lab_pin.sym} 1500 830 0 0 {name=l97 lab=tailf}
C {lab_pin.sym} 1500 800 0 0 {name=l98 lab=vss}
T {input pair} 1520 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=M22 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 0 {name=l99 lab=ldf}
C {lab_pin.sym} 1780 800 0 0 {name=l100 lab=ldf}
C {lab_pin.sym} 1820 770 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1820 800 0 0 {name=l102 lab=vdd}
T {load mirror} 1840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=M23 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l103 lab=gf}
C {lab_pin.sym} 180 1000 0 0 {name=l104 lab=ldf}
C {lab_pin.sym} 220 970 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l106 lab=vdd}
T {load mirror} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1000 0 0 {name=C4 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l107 lab=gf}
C {lab_pin.sym} 520 1030 0 0 {name=l108 lab=vdd}
T {dominant pole of the tap loop} 560 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1000 0 0 {name=M24 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1030 0 0 {name=l109 lab=xf}
C {lab_pin.sym} 820 1000 0 0 {name=l110 lab=gf}
C {lab_pin.sym} 860 970 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 860 1000 0 0 {name=l112 lab=vdd}
T {carries the fixed current, 12 uA} 880 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 1000 0 0 {name=R7 w=1u l=182u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 970 0 0 {name=l113 lab=xf}
C {lab_pin.sym} 1160 1030 0 0 {name=l114 lab=vss}
T {5 R2, so the offset is exactly 0.1*VDD over R2} 1200 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1000 0 0 {name=M25 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1030 0 0 {name=l115 lab=df}
C {lab_pin.sym} 1460 1000 0 0 {name=l116 lab=gf}
C {lab_pin.sym} 1500 970 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1500 1000 0 0 {name=l118 lab=vdd}
T {copy of M24} 1520 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=M26 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l119 lab=df}
C {lab_pin.sym} 1780 1000 0 0 {name=l120 lab=df}
C {lab_pin.sym} 1820 1030 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l122 lab=vss}
T {fixed current diode} 1840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M27 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l123 lab=vn}
C {lab_pin.sym} 180 1200 0 0 {name=l124 lab=df}
C {lab_pin.sym} 220 1230 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l126 lab=vss}
T {takes the fixed current out of the vn diode} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=M36 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l127 lab=vq}
C {lab_pin.sym} 500 1200 0 0 {name=l128 lab=df}
C {lab_pin.sym} 540 1230 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 540 1200 0 0 {name=l130 lab=vss}
T {takes the fixed current out of the vq diode} 560 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=M28 l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l131 lab=vn}
C {lab_pin.sym} 820 1200 0 0 {name=l132 lab=vn}
C {lab_pin.sym} 860 1230 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 860 1200 0 0 {name=l134 lab=vss}
T {4 nmos units, gm for the vn pole} 880 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1200 0 0 {name=M37 l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1170 0 0 {name=l135 lab=vq}
C {lab_pin.sym} 1140 1200 0 0 {name=l136 lab=vq}
C {lab_pin.sym} 1180 1230 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l138 lab=vss}
T {4 nmos units, same as the vn diode} 1200 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1200 0 0 {name=M29 l=0.5u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l139 lab=vp}
C {lab_pin.sym} 1460 1200 0 0 {name=l140 lab=vq}
C {lab_pin.sym} 1500 1230 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1500 1200 0 0 {name=l142 lab=vss}
T {12 nmos units feed the pmos replica} 1520 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=M30 l=0.5u w=36u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l143 lab=vp}
C {lab_pin.sym} 1780 1200 0 0 {name=l144 lab=vp}
C {lab_pin.sym} 1820 1170 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1820 1200 0 0 {name=l146 lab=vdd}
T {12 pmos units, gm for the vp pole} 1840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l147 lab=gx}
C {lab_pin.sym} 180 1400 0 0 {name=l148 lab=bias_en}
C {lab_pin.sym} 220 1370 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 220 1400 0 0 {name=l150 lab=vdd}
T {holds the vctrl copy off when disabled} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1430 0 0 {name=l151 lab=gf}
C {lab_pin.sym} 500 1400 0 0 {name=l152 lab=bias_en}
C {lab_pin.sym} 540 1370 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 540 1400 0 0 {name=l154 lab=vdd}
T {holds the fixed copy off when disabled} 560 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1400 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1370 0 0 {name=l155 lab=vn}
C {lab_pin.sym} 820 1400 0 0 {name=l156 lab=enb}
C {lab_pin.sym} 860 1430 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 860 1400 0 0 {name=l158 lab=vss}
T {pulls vn low when disabled} 880 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1400 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1370 0 0 {name=l159 lab=vq}
C {lab_pin.sym} 1140 1400 0 0 {name=l160 lab=enb}
C {lab_pin.sym} 1180 1430 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l162 lab=vss}
T {pulls vq low when disabled} 1200 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1400 0 0 {name=M34 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1430 0 0 {name=l163 lab=vp}
C {lab_pin.sym} 1460 1400 0 0 {name=l164 lab=bias_en}
C {lab_pin.sym} 1500 1370 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1500 1400 0 0 {name=l166 lab=vdd}
T {pulls vp high when disabled} 1520 1340 0 0 0.2 0.2 {}
