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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bias_en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=bias_en}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=rtop}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R1 w=0.5u l=154u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l13 lab=rtop}
C {lab_pin.sym} 960 30 0 0 {name=l14 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 1260 0 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M74 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=pb}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M75 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=pb}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=pb}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M7 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l27 lab=tailx}
C {lab_pin.sym} 300 200 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 340 200 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M8 l=0.5u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l31 lab=ldx}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=x}
C {lab_pin.sym} 660 230 0 1 {name=l33 lab=tailx}
C {lab_pin.sym} 660 200 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=M9 l=0.5u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l35 lab=ldv}
C {lab_pin.sym} 940 200 0 0 {name=l36 lab=vctrl}
C {lab_pin.sym} 980 230 0 1 {name=l37 lab=tailx}
C {lab_pin.sym} 980 200 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=M10 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l39 lab=ldx}
C {lab_pin.sym} 1260 200 0 0 {name=l40 lab=ldx}
C {lab_pin.sym} 1300 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1300 200 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M11 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l43 lab=gx}
C {lab_pin.sym} 1580 200 0 0 {name=l44 lab=ldx}
C {lab_pin.sym} 1620 170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1620 200 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M43 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l47 lab=ldv}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=ldv}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=M44 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 430 0 1 {name=l51 lab=lm}
C {lab_pin.sym} 300 400 0 0 {name=l52 lab=ldv}
C {lab_pin.sym} 340 370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 340 400 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M45 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l55 lab=lm}
C {lab_pin.sym} 620 400 0 0 {name=l56 lab=lm}
C {lab_pin.sym} 660 430 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 660 400 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M46 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l59 lab=gx}
C {lab_pin.sym} 940 400 0 0 {name=l60 lab=lm}
C {lab_pin.sym} 980 430 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 980 400 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 400 0 0 {name=C1 w=60u l=60u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l63 lab=gx}
C {lab_pin.sym} 1280 430 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RD12[13:0] w=1u l=11.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1600 430 0 0 {name=l66 lab=s12[13:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M12[13:0] l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=x}
C {lab_pin.sym} -20 600 0 0 {name=l68 lab=gx}
C {lab_pin.sym} 20 570 0 1 {name=l69 lab=s12[13:0]}
C {lab_pin.sym} 20 600 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/rppd.sym} 320 600 0 0 {name=RD13[13:0] w=1u l=11.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=l72 lab=s13[13:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=M13[13:0] l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l73 lab=vn}
C {lab_pin.sym} 620 600 0 0 {name=l74 lab=gx}
C {lab_pin.sym} 660 570 0 1 {name=l75 lab=s13[13:0]}
C {lab_pin.sym} 660 600 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/rsil.sym} 960 600 0 0 {name=R2 w=2u l=44.3u model=rsil body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 960 570 0 0 {name=l77 lab=x}
C {lab_pin.sym} 960 630 0 0 {name=l78 lab=xm}
C {sg13g2_pr/rppd.sym} 1280 600 0 0 {name=R2B w=2u l=10.6u model=rppd body=vss spiceprefix=X b=1 m=4}
C {lab_pin.sym} 1280 570 0 0 {name=l79 lab=xm}
C {lab_pin.sym} 1280 630 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M28 l=0.5u w=960u ng=240 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l81 lab=rn}
C {lab_pin.sym} 1580 600 0 0 {name=l82 lab=vn}
C {lab_pin.sym} 1620 630 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M37 l=1u w=960u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l85 lab=vn}
C {lab_pin.sym} -20 800 0 0 {name=l86 lab=cn}
C {lab_pin.sym} 20 830 0 1 {name=l87 lab=rn}
C {lab_pin.sym} 20 800 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=M29 l=0.5u w=960u ng=240 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 1 {name=l89 lab=rm2}
C {lab_pin.sym} 300 800 0 0 {name=l90 lab=vn}
C {lab_pin.sym} 340 830 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 340 800 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=M48 l=1u w=720u ng=90 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l93 lab=vp}
C {lab_pin.sym} 620 800 0 0 {name=l94 lab=cn}
C {lab_pin.sym} 660 830 0 1 {name=l95 lab=rm2}
C {lab_pin.sym} 660 800 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=M30 l=0.5u w=2880u ng=480 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 830 0 1 {name=l97 lab=rp}
C {lab_pin.sym} 940 800 0 0 {name=l98 lab=vp}
C {lab_pin.sym} 980 770 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 980 800 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 800 0 0 {name=M39 l=0.5u w=1440u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 830 0 1 {name=l101 lab=vp}
C {lab_pin.sym} 1260 800 0 0 {name=l102 lab=cp}
C {lab_pin.sym} 1300 770 0 1 {name=l103 lab=rp}
C {lab_pin.sym} 1300 800 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=M5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 1 {name=l105 lab=stop}
C {lab_pin.sym} 1580 800 0 0 {name=l106 lab=enb}
C {lab_pin.sym} 1620 770 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1620 800 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R3 w=1u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l109 lab=stop}
C {lab_pin.sym} 0 1030 0 0 {name=l110 lab=t11}
C {sg13g2_pr/rppd.sym} 320 1000 0 0 {name=R8 w=1u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 970 0 0 {name=l111 lab=t11}
C {lab_pin.sym} 320 1030 0 0 {name=l112 lab=tap}
C {sg13g2_pr/rppd.sym} 640 1000 0 0 {name=R9 w=1u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 970 0 0 {name=l113 lab=tap}
C {lab_pin.sym} 640 1030 0 0 {name=l114 lab=t1}
C {sg13g2_pr/rppd.sym} 960 1000 0 0 {name=R4 w=1u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 970 0 0 {name=l115 lab=t1}
C {lab_pin.sym} 960 1030 0 0 {name=l116 lab=vss}
C {sg13g2_pr/rhigh.sym} 1280 1000 0 0 {name=R5 w=0.5u l=270u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 970 0 0 {name=l117 lab=tap}
C {lab_pin.sym} 1280 1030 0 0 {name=l118 lab=tapf}
C {sg13g2_pr/cap_cmim.sym} 1600 1000 0 0 {name=C2 w=44.7u l=44.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=l119 lab=tapf}
C {lab_pin.sym} 1600 1030 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l121 lab=tap}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=byp}
C {lab_pin.sym} 20 1230 0 1 {name=l123 lab=tapf}
C {lab_pin.sym} 20 1200 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=M16 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1230 0 1 {name=l125 lab=tapf}
C {lab_pin.sym} 300 1200 0 0 {name=l126 lab=bypb}
C {lab_pin.sym} 340 1170 0 1 {name=l127 lab=tap}
C {lab_pin.sym} 340 1200 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/rppd.sym} 640 1200 0 0 {name=R6 w=0.5u l=385u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1170 0 0 {name=l129 lab=bias_en}
C {lab_pin.sym} 640 1230 0 0 {name=l130 lab=dly}
C {sg13g2_pr/cap_cmim.sym} 960 1200 0 0 {name=C3 w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 960 1170 0 0 {name=l131 lab=dly}
C {lab_pin.sym} 960 1230 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l133 lab=byp}
C {lab_pin.sym} 1260 1200 0 0 {name=l134 lab=dly}
C {lab_pin.sym} 1300 1230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1300 1200 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l137 lab=byp}
C {lab_pin.sym} 1580 1200 0 0 {name=l138 lab=dly}
C {lab_pin.sym} 1620 1170 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1620 1200 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l141 lab=bypb}
C {lab_pin.sym} -20 1400 0 0 {name=l142 lab=byp}
C {lab_pin.sym} 20 1430 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1400 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1430 0 1 {name=l145 lab=bypb}
C {lab_pin.sym} 300 1400 0 0 {name=l146 lab=byp}
C {lab_pin.sym} 340 1370 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 340 1400 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1400 0 0 {name=M19 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1370 0 1 {name=l149 lab=tailf}
C {lab_pin.sym} 620 1400 0 0 {name=l150 lab=nb}
C {lab_pin.sym} 660 1430 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 660 1400 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1400 0 0 {name=M20 l=2u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1370 0 1 {name=l153 lab=ldf}
C {lab_pin.sym} 940 1400 0 0 {name=l154 lab=xf}
C {lab_pin.sym} 980 1430 0 1 {name=l155 lab=tailf}
C {lab_pin.sym} 980 1400 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1400 0 0 {name=M21 l=2u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 1 {name=l157 lab=gf}
C {lab_pin.sym} 1260 1400 0 0 {name=l158 lab=tapf}
C {lab_pin.sym} 1300 1430 0 1 {name=l159 lab=tailf}
C {lab_pin.sym} 1300 1400 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=M22 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 1 {name=l161 lab=ldf}
C {lab_pin.sym} 1580 1400 0 0 {name=l162 lab=ldf}
C {lab_pin.sym} 1620 1370 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1620 1400 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M23 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l165 lab=gf}
C {lab_pin.sym} -20 1600 0 0 {name=l166 lab=ldf}
C {lab_pin.sym} 20 1570 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 320 1600 0 0 {name=C4 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l169 lab=gf}
C {lab_pin.sym} 320 1630 0 0 {name=l170 lab=zf}
C {sg13g2_pr/rppd.sym} 640 1600 0 0 {name=R13 w=1u l=26u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1570 0 0 {name=l171 lab=zf}
C {lab_pin.sym} 640 1630 0 0 {name=l172 lab=xf}
C {sg13g2_pr/rppd.sym} 960 1600 0 0 {name=RD24 w=2u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1570 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 960 1630 0 0 {name=l174 lab=sf24}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1600 0 0 {name=M24 l=0.25u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1630 0 1 {name=l175 lab=xf}
C {lab_pin.sym} 1260 1600 0 0 {name=l176 lab=gf}
C {lab_pin.sym} 1300 1570 0 1 {name=l177 lab=sf24}
C {lab_pin.sym} 1300 1600 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/rsil.sym} 1600 1600 0 0 {name=R7 w=2u l=44.3u model=rsil body=vss spiceprefix=X b=5 m=1}
C {lab_pin.sym} 1600 1570 0 0 {name=l179 lab=xf}
C {lab_pin.sym} 1600 1630 0 0 {name=l180 lab=xfm}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R7B w=2u l=9.86u model=rppd body=vss spiceprefix=X b=5 m=4}
C {lab_pin.sym} 0 1770 0 0 {name=l181 lab=xfm}
C {lab_pin.sym} 0 1830 0 0 {name=l182 lab=vss}
C {sg13g2_pr/rppd.sym} 320 1800 0 0 {name=RD25 w=2u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1770 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 320 1830 0 0 {name=l184 lab=sf25}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1800 0 0 {name=M25 l=0.25u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1830 0 1 {name=l185 lab=vn}
C {lab_pin.sym} 620 1800 0 0 {name=l186 lab=gf}
C {lab_pin.sym} 660 1770 0 1 {name=l187 lab=sf25}
C {lab_pin.sym} 660 1800 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1800 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1830 0 1 {name=l189 lab=gx}
C {lab_pin.sym} 940 1800 0 0 {name=l190 lab=bias_en}
C {lab_pin.sym} 980 1770 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 980 1800 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1800 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1830 0 1 {name=l193 lab=gf}
C {lab_pin.sym} 1260 1800 0 0 {name=l194 lab=bias_en}
C {lab_pin.sym} 1300 1770 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1300 1800 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l197 lab=vn}
C {lab_pin.sym} 1580 1800 0 0 {name=l198 lab=enb}
C {lab_pin.sym} 1620 1830 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M34 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l201 lab=vp}
C {lab_pin.sym} -20 2000 0 0 {name=l202 lab=bias_en}
C {lab_pin.sym} 20 1970 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2000 0 0 {name=M50 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2030 0 1 {name=l205 lab=otn}
C {lab_pin.sym} 300 2000 0 0 {name=l206 lab=pb}
C {lab_pin.sym} 340 1970 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 340 2000 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2000 0 0 {name=M51 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2030 0 1 {name=l209 lab=an}
C {lab_pin.sym} 620 2000 0 0 {name=l210 lab=rn}
C {lab_pin.sym} 660 1970 0 1 {name=l211 lab=otn}
C {lab_pin.sym} 660 2000 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2000 0 0 {name=M52 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2030 0 1 {name=l213 lab=bn}
C {lab_pin.sym} 940 2000 0 0 {name=l214 lab=t1}
C {lab_pin.sym} 980 1970 0 1 {name=l215 lab=otn}
C {lab_pin.sym} 980 2000 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2000 0 0 {name=M53 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1970 0 1 {name=l217 lab=an}
C {lab_pin.sym} 1260 2000 0 0 {name=l218 lab=an}
C {lab_pin.sym} 1300 2030 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1300 2000 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=M54 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l221 lab=bn}
C {lab_pin.sym} 1580 2000 0 0 {name=l222 lab=bn}
C {lab_pin.sym} 1620 2030 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1620 2000 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=M55 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l225 lab=dn}
C {lab_pin.sym} -20 2200 0 0 {name=l226 lab=an}
C {lab_pin.sym} 20 2230 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2200 0 0 {name=M56 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2230 0 1 {name=l229 lab=dn}
C {lab_pin.sym} 300 2200 0 0 {name=l230 lab=dn}
C {lab_pin.sym} 340 2170 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 340 2200 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2200 0 0 {name=M57 l=2u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2230 0 1 {name=l233 lab=cnr}
C {lab_pin.sym} 620 2200 0 0 {name=l234 lab=dn}
C {lab_pin.sym} 660 2170 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 660 2200 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2200 0 0 {name=M58 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2170 0 1 {name=l237 lab=cnr}
C {lab_pin.sym} 940 2200 0 0 {name=l238 lab=bn}
C {lab_pin.sym} 980 2230 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 980 2200 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2200 0 0 {name=M60 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2170 0 1 {name=l241 lab=otp}
C {lab_pin.sym} 1260 2200 0 0 {name=l242 lab=nb}
C {lab_pin.sym} 1300 2230 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1300 2200 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2200 0 0 {name=M61 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 1 {name=l245 lab=ap}
C {lab_pin.sym} 1580 2200 0 0 {name=l246 lab=fa}
C {lab_pin.sym} 1620 2230 0 1 {name=l247 lab=otp}
C {lab_pin.sym} 1620 2200 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M62 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l249 lab=bp}
C {lab_pin.sym} -20 2400 0 0 {name=l250 lab=fb}
C {lab_pin.sym} 20 2430 0 1 {name=l251 lab=otp}
C {lab_pin.sym} 20 2400 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2400 0 0 {name=M63 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2430 0 1 {name=l253 lab=ap}
C {lab_pin.sym} 300 2400 0 0 {name=l254 lab=ap}
C {lab_pin.sym} 340 2370 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 340 2400 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2400 0 0 {name=M64 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2430 0 1 {name=l257 lab=bp}
C {lab_pin.sym} 620 2400 0 0 {name=l258 lab=bp}
C {lab_pin.sym} 660 2370 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 660 2400 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2400 0 0 {name=M65 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2430 0 1 {name=l261 lab=ep}
C {lab_pin.sym} 940 2400 0 0 {name=l262 lab=ap}
C {lab_pin.sym} 980 2370 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 980 2400 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2400 0 0 {name=M66 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 1 {name=l265 lab=ep}
C {lab_pin.sym} 1260 2400 0 0 {name=l266 lab=ep}
C {lab_pin.sym} 1300 2430 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 1300 2400 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=M67 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l269 lab=cpr}
C {lab_pin.sym} 1580 2400 0 0 {name=l270 lab=ep}
C {lab_pin.sym} 1620 2430 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1620 2400 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=M68 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l273 lab=cpr}
C {lab_pin.sym} -20 2600 0 0 {name=l274 lab=bp}
C {lab_pin.sym} 20 2570 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 20 2600 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2600 0 0 {name=M69 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2570 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 300 2600 0 0 {name=l278 lab=rp}
C {lab_pin.sym} 340 2630 0 1 {name=l279 lab=fa}
C {lab_pin.sym} 340 2600 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2600 0 0 {name=M70 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2570 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 620 2600 0 0 {name=l282 lab=t11}
C {lab_pin.sym} 660 2630 0 1 {name=l283 lab=fb}
C {lab_pin.sym} 660 2600 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2600 0 0 {name=M71 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2570 0 1 {name=l285 lab=fa}
C {lab_pin.sym} 940 2600 0 0 {name=l286 lab=nb}
C {lab_pin.sym} 980 2630 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 980 2600 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2600 0 0 {name=M72 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2570 0 1 {name=l289 lab=fb}
C {lab_pin.sym} 1260 2600 0 0 {name=l290 lab=nb}
C {lab_pin.sym} 1300 2630 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 1300 2600 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=M73 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 1 {name=l293 lab=rn}
C {lab_pin.sym} 1580 2600 0 0 {name=l294 lab=nb}
C {lab_pin.sym} 1620 2630 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 1620 2600 0 1 {name=l296 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 2800 0 0 {name=R10 w=0.5u l=185u model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l297 lab=cnr}
C {lab_pin.sym} 0 2830 0 0 {name=l298 lab=cn}
C {sg13g2_pr/cap_cmim.sym} 320 2800 0 0 {name=C5 w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 320 2770 0 0 {name=l299 lab=cn}
C {lab_pin.sym} 320 2830 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2800 0 0 {name=M76 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2770 0 1 {name=l301 lab=cnr}
C {lab_pin.sym} 620 2800 0 0 {name=l302 lab=byp}
C {lab_pin.sym} 660 2830 0 1 {name=l303 lab=cn}
C {lab_pin.sym} 660 2800 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2800 0 0 {name=M77 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2830 0 1 {name=l305 lab=cn}
C {lab_pin.sym} 940 2800 0 0 {name=l306 lab=bypb}
C {lab_pin.sym} 980 2770 0 1 {name=l307 lab=cnr}
C {lab_pin.sym} 980 2800 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/rhigh.sym} 1280 2800 0 0 {name=R11 w=0.5u l=185u model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1280 2770 0 0 {name=l309 lab=cpr}
C {lab_pin.sym} 1280 2830 0 0 {name=l310 lab=cp}
C {sg13g2_pr/cap_cmim.sym} 1600 2800 0 0 {name=C6 w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 2770 0 0 {name=l311 lab=cp}
C {lab_pin.sym} 1600 2830 0 0 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=M78 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l313 lab=cpr}
C {lab_pin.sym} -20 3000 0 0 {name=l314 lab=byp}
C {lab_pin.sym} 20 3030 0 1 {name=l315 lab=cp}
C {lab_pin.sym} 20 3000 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3000 0 0 {name=M79 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3030 0 1 {name=l317 lab=cp}
C {lab_pin.sym} 300 3000 0 0 {name=l318 lab=bypb}
C {lab_pin.sym} 340 2970 0 1 {name=l319 lab=cpr}
C {lab_pin.sym} 340 3000 0 1 {name=l320 lab=vdd}
