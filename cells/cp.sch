v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=up}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=upb}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=dn}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=dnb}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=out}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=vn}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=vp}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=trim2}
C {ipin.sym} -600 -280 0 0 {name=p9 lab=trim1}
C {ipin.sym} -600 -240 0 0 {name=p10 lab=trim0}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=loop_en}
C {iopin.sym} -600 -160 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p13 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=xinv_en VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=loop_en}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=enb}
T {loop_en complement} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 0 0 0 {name=xinv_t2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 0 0 0 {name=l3 lab=trim2}
C {lab_pin.sym} 440 0 0 0 {name=l4 lab=trimb2}
T {trim complement} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 0 0 0 {name=xinv_t1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 0 0 0 {name=l5 lab=trim1}
C {lab_pin.sym} 840 0 0 0 {name=l6 lab=trimb1}
T {trim complement} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 0 0 0 {name=xinv_t0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1160 0 0 0 {name=l7 lab=trim0}
C {lab_pin.sym} 1240 0 0 0 {name=l8 lab=trimb0}
T {trim complement} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MEN_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l9 lab=vng}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=loop_en}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=vn}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=vss}
T {passes vn, gate load only} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MEP_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l13 lab=vng}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 2020 30 0 0 {name=l15 lab=vn}
C {lab_pin.sym} 2020 0 0 0 {name=l16 lab=vdd}
T {passes vn, gate load only} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MOFF_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l17 lab=vng}
C {lab_pin.sym} 2380 0 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 2420 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l20 lab=vss}
T {parks NMOS tails off} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MEN_P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l21 lab=vpg}
C {lab_pin.sym} 2780 0 0 0 {name=l22 lab=loop_en}
C {lab_pin.sym} 2820 30 0 0 {name=l23 lab=vp}
C {lab_pin.sym} 2820 0 0 0 {name=l24 lab=vss}
T {passes vp, gate load only} 2840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MEP_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vpg}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vp}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {passes vp, gate load only} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MOFF_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=loop_en}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=vpg}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vdd}
T {parks sources off} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MOFF_C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=vnc}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
T {parks sinks off} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MTN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=pg2}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=trim2}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=vpg}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
T {connects trim leg gate} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MTP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l41 lab=pg2}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=trimb2}
C {lab_pin.sym} 1620 230 0 0 {name=l43 lab=vpg}
C {lab_pin.sym} 1620 200 0 0 {name=l44 lab=vdd}
T {connects trim leg gate} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MTO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=trim2}
C {lab_pin.sym} 2020 230 0 0 {name=l47 lab=pg2}
C {lab_pin.sym} 2020 200 0 0 {name=l48 lab=vdd}
T {holds an unused leg off} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MTN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l49 lab=pg1}
C {lab_pin.sym} 2380 200 0 0 {name=l50 lab=trim1}
C {lab_pin.sym} 2420 230 0 0 {name=l51 lab=vpg}
C {lab_pin.sym} 2420 200 0 0 {name=l52 lab=vss}
T {connects trim leg gate} 2440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MTP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l53 lab=pg1}
C {lab_pin.sym} 2780 200 0 0 {name=l54 lab=trimb1}
C {lab_pin.sym} 2820 230 0 0 {name=l55 lab=vpg}
C {lab_pin.sym} 2820 200 0 0 {name=l56 lab=vdd}
T {connects trim leg gate} 2840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MTO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l58 lab=trim1}
C {lab_pin.sym} 20 430 0 0 {name=l59 lab=pg1}
C {lab_pin.sym} 20 400 0 0 {name=l60 lab=vdd}
T {holds an unused leg off} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MTN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l61 lab=pg0}
C {lab_pin.sym} 380 400 0 0 {name=l62 lab=trim0}
C {lab_pin.sym} 420 430 0 0 {name=l63 lab=vpg}
C {lab_pin.sym} 420 400 0 0 {name=l64 lab=vss}
T {connects trim leg gate} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MTP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l65 lab=pg0}
C {lab_pin.sym} 780 400 0 0 {name=l66 lab=trimb0}
C {lab_pin.sym} 820 430 0 0 {name=l67 lab=vpg}
C {lab_pin.sym} 820 400 0 0 {name=l68 lab=vdd}
T {connects trim leg gate} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MTO0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l70 lab=trim0}
C {lab_pin.sym} 1220 430 0 0 {name=l71 lab=pg0}
C {lab_pin.sym} 1220 400 0 0 {name=l72 lab=vdd}
T {holds an unused leg off} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MSRCB l=0.5u w=35.16u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l74 lab=vpg}
C {lab_pin.sym} 1620 430 0 0 {name=l75 lab=su}
C {lab_pin.sym} 1620 400 0 0 {name=l76 lab=vdd}
T {base, 12 of the 16 equal fingers at code 4, sized so alpha is 0.46 at out = VDD/2} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MSRC2 l=0.5u w=11.72u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l78 lab=pg2}
C {lab_pin.sym} 2020 430 0 0 {name=l79 lab=su}
C {lab_pin.sym} 2020 400 0 0 {name=l80 lab=vdd}
T {trim2 leg, 4 fingers} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MSRC1 l=0.5u w=5.86u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2380 400 0 0 {name=l82 lab=pg1}
C {lab_pin.sym} 2420 430 0 0 {name=l83 lab=su}
C {lab_pin.sym} 2420 400 0 0 {name=l84 lab=vdd}
T {trim1 leg, 2 fingers} 2440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MSRC0 l=0.5u w=2.93u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2780 400 0 0 {name=l86 lab=pg0}
C {lab_pin.sym} 2820 430 0 0 {name=l87 lab=su}
C {lab_pin.sym} 2820 400 0 0 {name=l88 lab=vdd}
T {trim0 leg, 1 finger} 2840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MREPB l=0.5u w=35.16u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l90 lab=vpg}
C {lab_pin.sym} 20 630 0 0 {name=l91 lab=sr_u}
C {lab_pin.sym} 20 600 0 0 {name=l92 lab=vdd}
T {replica, equal to the main leg} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MREP2 l=0.5u w=11.72u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l94 lab=pg2}
C {lab_pin.sym} 420 630 0 0 {name=l95 lab=sr_u}
C {lab_pin.sym} 420 600 0 0 {name=l96 lab=vdd}
T {replica, equal to the main leg} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MREP1 l=0.5u w=5.86u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l98 lab=pg1}
C {lab_pin.sym} 820 630 0 0 {name=l99 lab=sr_u}
C {lab_pin.sym} 820 600 0 0 {name=l100 lab=vdd}
T {replica, equal to the main leg} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MREP0 l=0.5u w=2.93u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l102 lab=pg0}
C {lab_pin.sym} 1220 630 0 0 {name=l103 lab=sr_u}
C {lab_pin.sym} 1220 600 0 0 {name=l104 lab=vdd}
T {replica, equal to the main leg} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MSNK l=1u w=18.98u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l105 lab=sd}
C {lab_pin.sym} 1580 600 0 0 {name=l106 lab=vnc}
C {lab_pin.sym} 1620 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l108 lab=vss}
T {1 um long, which lifts vnc and lowers the output conductance at ff and 125 C} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MSNKR l=1u w=18.98u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l109 lab=sr_d}
C {lab_pin.sym} 1980 600 0 0 {name=l110 lab=vnc}
C {lab_pin.sym} 2020 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l112 lab=vss}
T {replica sink, equal to the main sink} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2400 600 0 0 {name=xg_uo VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2340 580 0 0 {name=l113 lab=up}
C {lab_pin.sym} 2340 620 0 0 {name=l114 lab=loop_en}
C {lab_pin.sym} 2460 600 0 0 {name=l115 lab=g_uo}
T {up to out, low active} 2440 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2800 600 0 0 {name=xg_ud VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2740 580 0 0 {name=l116 lab=upb}
C {lab_pin.sym} 2740 620 0 0 {name=l117 lab=enb}
C {lab_pin.sym} 2860 600 0 0 {name=l118 lab=g_ud}
T {up to dummy, low active} 2840 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 800 0 0 {name=xg_do VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 780 0 0 {name=l119 lab=dnb}
C {lab_pin.sym} -60 820 0 0 {name=l120 lab=enb}
C {lab_pin.sym} 60 800 0 0 {name=l121 lab=g_do}
T {dn to out} 40 740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 800 0 0 {name=xg_dd VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 780 0 0 {name=l122 lab=dn}
C {lab_pin.sym} 340 820 0 0 {name=l123 lab=loop_en}
C {lab_pin.sym} 460 800 0 0 {name=l124 lab=g_dd}
T {dn to dummy} 440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MSWUO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l125 lab=su}
C {lab_pin.sym} 780 800 0 0 {name=l126 lab=g_uo}
C {lab_pin.sym} 820 830 0 0 {name=l127 lab=out}
C {lab_pin.sym} 820 800 0 0 {name=l128 lab=vdd}
T {small to limit charge injection} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MSWUD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l129 lab=su}
C {lab_pin.sym} 1180 800 0 0 {name=l130 lab=g_ud}
C {lab_pin.sym} 1220 830 0 0 {name=l131 lab=dum}
C {lab_pin.sym} 1220 800 0 0 {name=l132 lab=vdd}
T {equal to the out switch} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MSWDO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l133 lab=out}
C {lab_pin.sym} 1580 800 0 0 {name=l134 lab=g_do}
C {lab_pin.sym} 1620 830 0 0 {name=l135 lab=sd}
C {lab_pin.sym} 1620 800 0 0 {name=l136 lab=vss}
T {small to limit charge injection} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MSWDD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l137 lab=dum}
C {lab_pin.sym} 1980 800 0 0 {name=l138 lab=g_dd}
C {lab_pin.sym} 2020 830 0 0 {name=l139 lab=sd}
C {lab_pin.sym} 2020 800 0 0 {name=l140 lab=vss}
T {equal to the out switch} 2040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MRSWU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l141 lab=sr_u}
C {lab_pin.sym} 2380 800 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 2420 830 0 0 {name=l143 lab=rep}
C {lab_pin.sym} 2420 800 0 0 {name=l144 lab=vdd}
T {always on, copies the up switch drop} 2440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MRSWD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l145 lab=rep}
C {lab_pin.sym} 2780 800 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 2820 830 0 0 {name=l147 lab=sr_d}
C {lab_pin.sym} 2820 800 0 0 {name=l148 lab=vss}
T {always on, copies the down switch drop} 2840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MamN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l149 lab=am_a}
C {lab_pin.sym} -20 1000 0 0 {name=l150 lab=rep}
C {lab_pin.sym} 20 1030 0 0 {name=l151 lab=am_tn}
C {lab_pin.sym} 20 1000 0 0 {name=l152 lab=vss}
T {NMOS input pair, works with out above 0.6 V} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MamN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l153 lab=am_c}
C {lab_pin.sym} 380 1000 0 0 {name=l154 lab=out}
C {lab_pin.sym} 420 1030 0 0 {name=l155 lab=am_tn}
C {lab_pin.sym} 420 1000 0 0 {name=l156 lab=vss}
T {NMOS input pair} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MamNT l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l157 lab=am_tn}
C {lab_pin.sym} 780 1000 0 0 {name=l158 lab=vng}
C {lab_pin.sym} 820 1030 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l160 lab=vss}
T {tail, one nmos leg unit} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MamP3 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l162 lab=am_a}
C {lab_pin.sym} 1220 1030 0 0 {name=l163 lab=am_a}
C {lab_pin.sym} 1220 1000 0 0 {name=l164 lab=vdd}
T {mirror} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MamP4 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l166 lab=am_a}
C {lab_pin.sym} 1620 1030 0 0 {name=l167 lab=vnc}
C {lab_pin.sym} 1620 1000 0 0 {name=l168 lab=vdd}
T {pushes the inp side current} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MamP3B l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1980 1000 0 0 {name=l170 lab=am_c}
C {lab_pin.sym} 2020 1030 0 0 {name=l171 lab=am_c}
C {lab_pin.sym} 2020 1000 0 0 {name=l172 lab=vdd}
T {mirror} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=MamP4B l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 2380 1000 0 0 {name=l174 lab=am_c}
C {lab_pin.sym} 2420 1030 0 0 {name=l175 lab=am_d}
C {lab_pin.sym} 2420 1000 0 0 {name=l176 lab=vdd}
T {turns the inn side current} 2440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1000 0 0 {name=MamN9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 0 {name=l177 lab=am_d}
C {lab_pin.sym} 2780 1000 0 0 {name=l178 lab=am_d}
C {lab_pin.sym} 2820 1030 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 2820 1000 0 0 {name=l180 lab=vss}
T {mirror} 2840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MamN10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l181 lab=vnc}
C {lab_pin.sym} -20 1200 0 0 {name=l182 lab=am_d}
C {lab_pin.sym} 20 1230 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l184 lab=vss}
T {pulls the inn side current} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MamP5 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l185 lab=am_tp}
C {lab_pin.sym} 380 1200 0 0 {name=l186 lab=rep}
C {lab_pin.sym} 420 1230 0 0 {name=l187 lab=am_b}
C {lab_pin.sym} 420 1200 0 0 {name=l188 lab=vdd}
T {PMOS input pair, works with out below 0.6 V} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MamP6 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l189 lab=am_tp}
C {lab_pin.sym} 780 1200 0 0 {name=l190 lab=out}
C {lab_pin.sym} 820 1230 0 0 {name=l191 lab=am_e}
C {lab_pin.sym} 820 1200 0 0 {name=l192 lab=vdd}
T {PMOS input pair} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MamPT l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l194 lab=vpg}
C {lab_pin.sym} 1220 1230 0 0 {name=l195 lab=am_tp}
C {lab_pin.sym} 1220 1200 0 0 {name=l196 lab=vdd}
T {tail, one pmos leg unit} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MamN7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l197 lab=am_b}
C {lab_pin.sym} 1580 1200 0 0 {name=l198 lab=am_b}
C {lab_pin.sym} 1620 1230 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l200 lab=vss}
T {mirror} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MamN8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l201 lab=vnc}
C {lab_pin.sym} 1980 1200 0 0 {name=l202 lab=am_b}
C {lab_pin.sym} 2020 1230 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l204 lab=vss}
T {pulls the inp side current} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MamN7B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l205 lab=am_e}
C {lab_pin.sym} 2380 1200 0 0 {name=l206 lab=am_e}
C {lab_pin.sym} 2420 1230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2420 1200 0 0 {name=l208 lab=vss}
T {mirror} 2440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MamN8B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l209 lab=am_f}
C {lab_pin.sym} 2780 1200 0 0 {name=l210 lab=am_e}
C {lab_pin.sym} 2820 1230 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 2820 1200 0 0 {name=l212 lab=vss}
T {turns the inn side current} 2840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MamP11 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l214 lab=am_f}
C {lab_pin.sym} 20 1430 0 0 {name=l215 lab=am_f}
C {lab_pin.sym} 20 1400 0 0 {name=l216 lab=vdd}
T {mirror} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MamP12 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l218 lab=am_f}
C {lab_pin.sym} 420 1430 0 0 {name=l219 lab=vnc}
C {lab_pin.sym} 420 1400 0 0 {name=l220 lab=vdd}
T {pushes the inn side current} 440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1400 0 0 {name=CC w=17u l=17u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l221 lab=vnc}
C {lab_pin.sym} 800 1430 0 0 {name=l222 lab=cz}
T {0.44 pF Miller cap across the replica sink, for the long sink's lower gm} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=RZ w=0.5u l=9.5u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l223 lab=cz}
C {lab_pin.sym} 1200 1430 0 0 {name=l224 lab=rep}
T {5 kohm, about 1/gm of the sink, cancels the right-half-plane zero} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MabN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l225 lab=ab_a}
C {lab_pin.sym} 1580 1400 0 0 {name=l226 lab=out}
C {lab_pin.sym} 1620 1430 0 0 {name=l227 lab=ab_tn}
C {lab_pin.sym} 1620 1400 0 0 {name=l228 lab=vss}
T {NMOS input pair, works with out above 0.6 V} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=MabN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l229 lab=ab_c}
C {lab_pin.sym} 1980 1400 0 0 {name=l230 lab=dum}
C {lab_pin.sym} 2020 1430 0 0 {name=l231 lab=ab_tn}
C {lab_pin.sym} 2020 1400 0 0 {name=l232 lab=vss}
T {NMOS input pair} 2040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=MabNT l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 0 {name=l233 lab=ab_tn}
C {lab_pin.sym} 2380 1400 0 0 {name=l234 lab=vng}
C {lab_pin.sym} 2420 1430 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 2420 1400 0 0 {name=l236 lab=vss}
T {tail, one nmos leg unit} 2440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1400 0 0 {name=MabP3 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 2780 1400 0 0 {name=l238 lab=ab_a}
C {lab_pin.sym} 2820 1430 0 0 {name=l239 lab=ab_a}
C {lab_pin.sym} 2820 1400 0 0 {name=l240 lab=vdd}
T {mirror} 2840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MabP4 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l242 lab=ab_a}
C {lab_pin.sym} 20 1630 0 0 {name=l243 lab=dum}
C {lab_pin.sym} 20 1600 0 0 {name=l244 lab=vdd}
T {pushes the inp side current} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MabP3B l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 380 1600 0 0 {name=l246 lab=ab_c}
C {lab_pin.sym} 420 1630 0 0 {name=l247 lab=ab_c}
C {lab_pin.sym} 420 1600 0 0 {name=l248 lab=vdd}
T {mirror} 440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MabP4B l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 780 1600 0 0 {name=l250 lab=ab_c}
C {lab_pin.sym} 820 1630 0 0 {name=l251 lab=ab_d}
C {lab_pin.sym} 820 1600 0 0 {name=l252 lab=vdd}
T {turns the inn side current} 840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MabN9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l253 lab=ab_d}
C {lab_pin.sym} 1180 1600 0 0 {name=l254 lab=ab_d}
C {lab_pin.sym} 1220 1630 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l256 lab=vss}
T {mirror} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MabN10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l257 lab=dum}
C {lab_pin.sym} 1580 1600 0 0 {name=l258 lab=ab_d}
C {lab_pin.sym} 1620 1630 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1620 1600 0 0 {name=l260 lab=vss}
T {pulls the inn side current} 1640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=MabP5 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l261 lab=ab_tp}
C {lab_pin.sym} 1980 1600 0 0 {name=l262 lab=out}
C {lab_pin.sym} 2020 1630 0 0 {name=l263 lab=ab_b}
C {lab_pin.sym} 2020 1600 0 0 {name=l264 lab=vdd}
T {PMOS input pair, works with out below 0.6 V} 2040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=MabP6 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l265 lab=ab_tp}
C {lab_pin.sym} 2380 1600 0 0 {name=l266 lab=dum}
C {lab_pin.sym} 2420 1630 0 0 {name=l267 lab=ab_e}
C {lab_pin.sym} 2420 1600 0 0 {name=l268 lab=vdd}
T {PMOS input pair} 2440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1600 0 0 {name=MabPT l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 2780 1600 0 0 {name=l270 lab=vpg}
C {lab_pin.sym} 2820 1630 0 0 {name=l271 lab=ab_tp}
C {lab_pin.sym} 2820 1600 0 0 {name=l272 lab=vdd}
T {tail, one pmos leg unit} 2840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MabN7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l273 lab=ab_b}
C {lab_pin.sym} -20 1800 0 0 {name=l274 lab=ab_b}
C {lab_pin.sym} 20 1830 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l276 lab=vss}
T {mirror} 40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MabN8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l277 lab=dum}
C {lab_pin.sym} 380 1800 0 0 {name=l278 lab=ab_b}
C {lab_pin.sym} 420 1830 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l280 lab=vss}
T {pulls the inp side current} 440 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MabN7B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l281 lab=ab_e}
C {lab_pin.sym} 780 1800 0 0 {name=l282 lab=ab_e}
C {lab_pin.sym} 820 1830 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l284 lab=vss}
T {mirror} 840 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MabN8B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l285 lab=ab_f}
C {lab_pin.sym} 1180 1800 0 0 {name=l286 lab=ab_e}
C {lab_pin.sym} 1220 1830 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l288 lab=vss}
T {turns the inn side current} 1240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MabP11 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 1580 1800 0 0 {name=l290 lab=ab_f}
C {lab_pin.sym} 1620 1830 0 0 {name=l291 lab=ab_f}
C {lab_pin.sym} 1620 1800 0 0 {name=l292 lab=vdd}
T {mirror} 1640 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MabP12 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 1980 1800 0 0 {name=l294 lab=ab_f}
C {lab_pin.sym} 2020 1830 0 0 {name=l295 lab=dum}
C {lab_pin.sym} 2020 1800 0 0 {name=l296 lab=vdd}
T {pushes the inn side current} 2040 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1800 0 0 {name=CDUM w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 0 {name=l297 lab=dum}
C {lab_pin.sym} 2400 1830 0 0 {name=l298 lab=vss}
T {1 pF holds dum through one-sided pulses} 2440 1740 0 0 0.2 0.2 {}
