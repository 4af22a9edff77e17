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
T {enable inverter} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=bias_en}
C {lab_pin.sym} 540 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=rtop}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {reference switch} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 0 0 0 {name=R1 w=0.5u l=154u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -30 0 0 {name=l13 lab=rtop}
C {lab_pin.sym} 1160 30 0 0 {name=l14 lab=nb}
T {about 10 uA, sets the amplifier tails only} 1200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 1460 0 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 1500 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1500 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 lab=tailx}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M8 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l23 lab=ldx}
C {lab_pin.sym} 180 200 0 0 {name=l24 lab=x}
C {lab_pin.sym} 220 230 0 0 {name=l25 lab=tailx}
C {lab_pin.sym} 220 200 0 0 {name=l26 lab=vss}
T {weak inversion, works down to 0.3*VDD at -40 C} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M9 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l27 lab=gx}
C {lab_pin.sym} 500 200 0 0 {name=l28 lab=vctrl}
C {lab_pin.sym} 540 230 0 0 {name=l29 lab=tailx}
C {lab_pin.sym} 540 200 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=M10 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l31 lab=ldx}
C {lab_pin.sym} 820 200 0 0 {name=l32 lab=ldx}
C {lab_pin.sym} 860 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 860 200 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=M11 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 230 0 0 {name=l35 lab=gx}
C {lab_pin.sym} 1140 200 0 0 {name=l36 lab=ldx}
C {lab_pin.sym} 1180 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1480 200 0 0 {name=C1 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=l39 lab=gx}
C {lab_pin.sym} 1480 230 0 0 {name=l40 lab=vdd}
T {dominant pole; a Miller capacitor across M12 would reach vm through M13 as a zero} 1520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M12 l=1u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l41 lab=x}
C {lab_pin.sym} 1780 200 0 0 {name=l42 lab=gx}
C {lab_pin.sym} 1820 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1820 200 0 0 {name=l44 lab=vdd}
T {three leg units, wide so it stays saturated with 0.3*VDD at 125 C} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 400 0 0 {name=R2 w=0.5u l=107.5u model=rsil body=vss spiceprefix=X b=5 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l45 lab=x}
C {lab_pin.sym} 200 430 0 0 {name=l46 lab=xm}
T {R_s/3 with R2B, about 30 % rsil so the leg current falls by about 0.1 %/K} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 400 0 0 {name=R2B w=1u l=40u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 520 370 0 0 {name=l47 lab=xm}
C {lab_pin.sym} 520 430 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=M13 l=1u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 0 {name=l49 lab=vm}
C {lab_pin.sym} 820 400 0 0 {name=l50 lab=gx}
C {lab_pin.sym} 860 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 860 400 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=M14 l=0.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l53 lab=rm}
C {lab_pin.sym} 1140 400 0 0 {name=l54 lab=vm}
C {lab_pin.sym} 1180 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 400 0 0 {name=M29 l=0.5u w=168u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l57 lab=rm2}
C {lab_pin.sym} 1460 400 0 0 {name=l58 lab=vm}
C {lab_pin.sym} 1500 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1500 400 0 0 {name=l60 lab=vss}
T {seven times vm, feeds the vp line} 1520 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=M30 l=0.5u w=504u ng=84 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l61 lab=rp}
C {lab_pin.sym} 1780 400 0 0 {name=l62 lab=vp}
C {lab_pin.sym} 1820 370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1820 400 0 0 {name=l64 lab=vdd}
T {vp line, 21 pmos leg units, about 250 uA for its noise} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M39 l=0.5u w=252u ng=42 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l65 lab=vp}
C {lab_pin.sym} 180 600 0 0 {name=l66 lab=cp}
C {lab_pin.sym} 220 570 0 0 {name=l67 lab=rp}
C {lab_pin.sym} 220 600 0 0 {name=l68 lab=vdd}
T {cascode, its gate regulated so rp sits at 11*VDD/12 like the ring's sp} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=M35 l=0.5u w=504u ng=84 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l69 lab=rf}
C {lab_pin.sym} 500 600 0 0 {name=l70 lab=vp}
C {lab_pin.sym} 540 570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l72 lab=vdd}
T {copy of the vp line feeding the vn line} 560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=M40 l=0.5u w=252u ng=42 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l73 lab=vn}
C {lab_pin.sym} 820 600 0 0 {name=l74 lab=cp}
C {lab_pin.sym} 860 570 0 0 {name=l75 lab=rf}
C {lab_pin.sym} 860 600 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 600 0 0 {name=M28 l=0.5u w=168u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 570 0 0 {name=l77 lab=rn}
C {lab_pin.sym} 1140 600 0 0 {name=l78 lab=vn}
C {lab_pin.sym} 1180 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l80 lab=vss}
T {vn line, 21 nmos leg units, about 250 uA for its noise} 1200 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 600 0 0 {name=M37 l=0.5u w=84u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l81 lab=vn}
C {lab_pin.sym} 1460 600 0 0 {name=l82 lab=cn}
C {lab_pin.sym} 1500 630 0 0 {name=l83 lab=rn}
C {lab_pin.sym} 1500 600 0 0 {name=l84 lab=vss}
T {cascode, its gate regulated so rn sits at VDD/12 like the ring's sn} 1520 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l85 lab=stop}
C {lab_pin.sym} 1780 600 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 1820 570 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1820 600 0 0 {name=l88 lab=vdd}
T {string switch} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=R3 w=1u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l89 lab=stop}
C {lab_pin.sym} 200 830 0 0 {name=l90 lab=t11}
T {string taps at 1/12, 1/2 and 11/12 of VDD, 50 kohm so the tap charges C2 within the bypass} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 800 0 0 {name=R4 w=1u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 770 0 0 {name=l91 lab=t1}
C {lab_pin.sym} 520 830 0 0 {name=l92 lab=vss}
C {sg13g2_pr/rhigh.sym} 840 800 0 0 {name=R5 w=0.5u l=270u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 770 0 0 {name=l93 lab=tap}
C {lab_pin.sym} 840 830 0 0 {name=l94 lab=tapf}
T {fixed-part filter, 800 kohm and 3 pF} 880 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 800 0 0 {name=C2 w=44.7u l=44.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1160 770 0 0 {name=l95 lab=tapf}
C {lab_pin.sym} 1160 830 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 800 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l97 lab=tap}
C {lab_pin.sym} 1460 800 0 0 {name=l98 lab=byp}
C {lab_pin.sym} 1500 830 0 0 {name=l99 lab=tapf}
C {lab_pin.sym} 1500 800 0 0 {name=l100 lab=vss}
T {start-up bypass of R5, a transmission gate because VDD/2 leaves one device barely on at ff_cold} 1520 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=M16 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l101 lab=tap}
C {lab_pin.sym} 1780 800 0 0 {name=l102 lab=bypb}
C {lab_pin.sym} 1820 830 0 0 {name=l103 lab=tapf}
C {lab_pin.sym} 1820 800 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=R6 w=0.5u l=385u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 970 0 0 {name=l105 lab=bias_en}
C {lab_pin.sym} 200 1030 0 0 {name=l106 lab=dly}
T {bypass timer, about 300 ns} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1000 0 0 {name=C3 w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l107 lab=dly}
C {lab_pin.sym} 520 1030 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l109 lab=byp}
C {lab_pin.sym} 820 1000 0 0 {name=l110 lab=dly}
C {lab_pin.sym} 860 1030 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 860 1000 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1000 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1030 0 0 {name=l113 lab=byp}
C {lab_pin.sym} 1140 1000 0 0 {name=l114 lab=dly}
C {lab_pin.sym} 1180 970 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1000 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l117 lab=bypb}
C {lab_pin.sym} 1460 1000 0 0 {name=l118 lab=byp}
C {lab_pin.sym} 1500 1030 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1500 1000 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l121 lab=bypb}
C {lab_pin.sym} 1780 1000 0 0 {name=l122 lab=byp}
C {lab_pin.sym} 1820 970 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1820 1000 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M19 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l125 lab=tailf}
C {lab_pin.sym} 180 1200 0 0 {name=l126 lab=nb}
C {lab_pin.sym} 220 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=M20 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l129 lab=ldf}
C {lab_pin.sym} 500 1200 0 0 {name=l130 lab=xf}
C {lab_pin.sym} 540 1230 0 0 {name=l131 lab=tailf}
C {lab_pin.sym} 540 1200 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=M21 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l133 lab=gf}
C {lab_pin.sym} 820 1200 0 0 {name=l134 lab=tapf}
C {lab_pin.sym} 860 1230 0 0 {name=l135 lab=tailf}
C {lab_pin.sym} 860 1200 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1200 0 0 {name=M22 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1230 0 0 {name=l137 lab=ldf}
C {lab_pin.sym} 1140 1200 0 0 {name=l138 lab=ldf}
C {lab_pin.sym} 1180 1170 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1200 0 0 {name=M23 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1230 0 0 {name=l141 lab=gf}
C {lab_pin.sym} 1460 1200 0 0 {name=l142 lab=ldf}
C {lab_pin.sym} 1500 1170 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1500 1200 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=C4 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l145 lab=gf}
C {lab_pin.sym} 1800 1230 0 0 {name=l146 lab=zf}
T {Miller capacitor across M24} 1840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 2900 0 0 {name=R13 w=1u l=26u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2870 0 0 {name=l317 lab=zf}
C {lab_pin.sym} 1800 2930 0 0 {name=l318 lab=xf}
T {about 1/gm of M24} 1840 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=M24 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l147 lab=xf}
C {lab_pin.sym} 180 1400 0 0 {name=l148 lab=gf}
C {lab_pin.sym} 220 1370 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 220 1400 0 0 {name=l150 lab=vdd}
C {sg13g2_pr/rsil.sym} 520 1400 0 0 {name=R7 w=0.5u l=107.5u model=rsil body=vss spiceprefix=X b=17 m=1}
C {lab_pin.sym} 520 1370 0 0 {name=l151 lab=xf}
C {lab_pin.sym} 520 1430 0 0 {name=l152 lab=xfm}
T {3 R2 of the same mix with R7B, so the fixed part adds VDD/6 over R_s} 560 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1400 0 0 {name=R7B w=1u l=39.63u model=rppd body=vss spiceprefix=X b=5 m=1}
C {lab_pin.sym} 840 1370 0 0 {name=l153 lab=xfm}
C {lab_pin.sym} 840 1430 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1400 0 0 {name=M25 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1430 0 0 {name=l155 lab=vm}
C {lab_pin.sym} 1140 1400 0 0 {name=l156 lab=gf}
C {lab_pin.sym} 1180 1370 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l167 lab=gx}
C {lab_pin.sym} 180 1600 0 0 {name=l168 lab=bias_en}
C {lab_pin.sym} 220 1570 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 220 1600 0 0 {name=l170 lab=vdd}
T {disabled state} 240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1630 0 0 {name=l171 lab=gf}
C {lab_pin.sym} 500 1600 0 0 {name=l172 lab=bias_en}
C {lab_pin.sym} 540 1570 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 540 1600 0 0 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 0 {name=l175 lab=vn}
C {lab_pin.sym} 820 1600 0 0 {name=l176 lab=enb}
C {lab_pin.sym} 860 1630 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 860 1600 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1600 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1570 0 0 {name=l179 lab=vm}
C {lab_pin.sym} 1140 1600 0 0 {name=l180 lab=enb}
C {lab_pin.sym} 1180 1630 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1600 0 0 {name=M34 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1630 0 0 {name=l183 lab=vp}
C {lab_pin.sym} 1460 1600 0 0 {name=l184 lab=bias_en}
C {lab_pin.sym} 1500 1570 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1500 1600 0 0 {name=l186 lab=vdd}
T {adds the fixed current into vm} 1200 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2000 0 0 {name=M47 l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l215 lab=vm}
C {lab_pin.sym} 1460 2000 0 0 {name=l216 lab=cn}
C {lab_pin.sym} 1500 2030 0 0 {name=l217 lab=rm}
C {lab_pin.sym} 1500 2000 0 0 {name=l218 lab=vss}
T {vm and the vp feeders share cn at the line's current density, so their legs sit at rn too} 1520 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=M48 l=0.5u w=84u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 0 {name=l219 lab=vp}
C {lab_pin.sym} 1780 2000 0 0 {name=l220 lab=cn}
C {lab_pin.sym} 1820 2030 0 0 {name=l221 lab=rm2}
C {lab_pin.sym} 1820 2000 0 0 {name=l222 lab=vss}
C {sg13g2_pr/rppd.sym} 200 2200 0 0 {name=R8 w=1u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2170 0 0 {name=l223 lab=t11}
C {lab_pin.sym} 200 2230 0 0 {name=l224 lab=tap}
C {sg13g2_pr/rppd.sym} 520 2200 0 0 {name=R9 w=1u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2170 0 0 {name=l225 lab=tap}
C {lab_pin.sym} 520 2230 0 0 {name=l226 lab=t1}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2200 0 0 {name=M50 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2230 0 0 {name=l227 lab=otn}
C {lab_pin.sym} 820 2200 0 0 {name=l228 lab=gf}
C {lab_pin.sym} 860 2170 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 860 2200 0 0 {name=l230 lab=vdd}
T {rn regulator, pmos input for its 0.1 V inputs} 880 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2200 0 0 {name=M51 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2230 0 0 {name=l231 lab=an}
C {lab_pin.sym} 1140 2200 0 0 {name=l232 lab=rn}
C {lab_pin.sym} 1180 2170 0 0 {name=l233 lab=otn}
C {lab_pin.sym} 1180 2200 0 0 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2200 0 0 {name=M52 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 2230 0 0 {name=l235 lab=bn}
C {lab_pin.sym} 1460 2200 0 0 {name=l236 lab=t1}
C {lab_pin.sym} 1500 2170 0 0 {name=l237 lab=otn}
C {lab_pin.sym} 1500 2200 0 0 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2200 0 0 {name=M53 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 0 {name=l239 lab=an}
C {lab_pin.sym} 1780 2200 0 0 {name=l240 lab=an}
C {lab_pin.sym} 1820 2230 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 1820 2200 0 0 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=M54 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l243 lab=bn}
C {lab_pin.sym} 180 2400 0 0 {name=l244 lab=bn}
C {lab_pin.sym} 220 2430 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 220 2400 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=M55 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l247 lab=dn}
C {lab_pin.sym} 500 2400 0 0 {name=l248 lab=an}
C {lab_pin.sym} 540 2430 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 540 2400 0 0 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2400 0 0 {name=M56 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2430 0 0 {name=l251 lab=dn}
C {lab_pin.sym} 820 2400 0 0 {name=l252 lab=dn}
C {lab_pin.sym} 860 2370 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 860 2400 0 0 {name=l254 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2400 0 0 {name=M57 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2430 0 0 {name=l255 lab=cn}
C {lab_pin.sym} 1140 2400 0 0 {name=l256 lab=dn}
C {lab_pin.sym} 1180 2370 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1180 2400 0 0 {name=l258 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2400 0 0 {name=M58 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 0 {name=l259 lab=cn}
C {lab_pin.sym} 1460 2400 0 0 {name=l260 lab=bn}
C {lab_pin.sym} 1500 2430 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 1500 2400 0 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=M60 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 0 {name=l263 lab=otp}
C {lab_pin.sym} 1780 2400 0 0 {name=l264 lab=nb}
C {lab_pin.sym} 1820 2430 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 1820 2400 0 0 {name=l266 lab=vss}
T {rp regulator} 1840 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=M61 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l267 lab=ap}
C {lab_pin.sym} 180 2600 0 0 {name=l268 lab=fa}
C {lab_pin.sym} 220 2630 0 0 {name=l269 lab=otp}
C {lab_pin.sym} 220 2600 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2600 0 0 {name=M62 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2570 0 0 {name=l271 lab=bp}
C {lab_pin.sym} 500 2600 0 0 {name=l272 lab=fb}
C {lab_pin.sym} 540 2630 0 0 {name=l273 lab=otp}
C {lab_pin.sym} 540 2600 0 0 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2600 0 0 {name=M63 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2630 0 0 {name=l275 lab=ap}
C {lab_pin.sym} 820 2600 0 0 {name=l276 lab=ap}
C {lab_pin.sym} 860 2570 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 860 2600 0 0 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2600 0 0 {name=M64 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2630 0 0 {name=l279 lab=bp}
C {lab_pin.sym} 1140 2600 0 0 {name=l280 lab=bp}
C {lab_pin.sym} 1180 2570 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 1180 2600 0 0 {name=l282 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2600 0 0 {name=M65 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 2630 0 0 {name=l283 lab=ep}
C {lab_pin.sym} 1460 2600 0 0 {name=l284 lab=ap}
C {lab_pin.sym} 1500 2570 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 1500 2600 0 0 {name=l286 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2600 0 0 {name=M66 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 0 {name=l287 lab=ep}
C {lab_pin.sym} 1780 2600 0 0 {name=l288 lab=ep}
C {lab_pin.sym} 1820 2630 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 1820 2600 0 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2800 0 0 {name=M67 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2770 0 0 {name=l291 lab=cp}
C {lab_pin.sym} 180 2800 0 0 {name=l292 lab=ep}
C {lab_pin.sym} 220 2830 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 220 2800 0 0 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2800 0 0 {name=M68 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2830 0 0 {name=l295 lab=cp}
C {lab_pin.sym} 500 2800 0 0 {name=l296 lab=bp}
C {lab_pin.sym} 540 2770 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 540 2800 0 0 {name=l298 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2800 0 0 {name=M69 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2770 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 820 2800 0 0 {name=l300 lab=rp}
C {lab_pin.sym} 860 2830 0 0 {name=l301 lab=fa}
C {lab_pin.sym} 860 2800 0 0 {name=l302 lab=vss}
T {followers shift the inputs down so the pair is not in triode} 880 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2800 0 0 {name=M70 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2770 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 1140 2800 0 0 {name=l304 lab=t11}
C {lab_pin.sym} 1180 2830 0 0 {name=l305 lab=fb}
C {lab_pin.sym} 1180 2800 0 0 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2800 0 0 {name=M71 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2770 0 0 {name=l307 lab=fa}
C {lab_pin.sym} 1460 2800 0 0 {name=l308 lab=nb}
C {lab_pin.sym} 1500 2830 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 1500 2800 0 0 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2800 0 0 {name=M72 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2770 0 0 {name=l311 lab=fb}
C {lab_pin.sym} 1780 2800 0 0 {name=l312 lab=nb}
C {lab_pin.sym} 1820 2830 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 1820 2800 0 0 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3000 0 0 {name=M73 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=l319 lab=rn}
C {lab_pin.sym} 180 3000 0 0 {name=l320 lab=nb}
C {lab_pin.sym} 220 3030 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 220 3000 0 0 {name=l322 lab=vss}
T {about 0.6 uA; pulls rn below its tap while the lines are off, or the rn regulator holds cn low and the bias never starts} 240 2940 0 0 0.2 0.2 {}
