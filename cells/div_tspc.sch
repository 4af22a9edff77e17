v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=p}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=modin}
C {opin.sym} -400 -480 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input inverter, replicated by tap_dummy_div} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2 l=0.13u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
T {input inverter, replicated by tap_dummy_div} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
T {second input inverter, replicated by tap_dummy_div} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 1820 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=vdd}
T {second input inverter, replicated by tap_dummy_div} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=puq}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=qb}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vdd}
T {parallel pull-up, sized for the 1.5 GHz precharge} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l21 lab=puq}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=eb}
C {lab_pin.sym} 620 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=vdd}
T {parallel pull-up, sized for the 1.5 GHz precharge} 660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l25 lab=xq}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 1220 270 0 0 {name=l27 lab=puq}
C {lab_pin.sym} 1220 300 0 0 {name=l28 lab=vdd}
T {clocked pull-up of the first stage} 1260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l29 lab=xq}
C {lab_pin.sym} 1780 300 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 1820 330 0 0 {name=l31 lab=pdq}
C {lab_pin.sym} 1820 300 0 0 {name=l32 lab=vss}
T {series pull-down, equal to the pull-up} 1860 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=pdq}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=eb}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=vss}
T {series pull-down, equal to the pull-up} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l37 lab=yq}
C {lab_pin.sym} 580 600 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 620 570 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l40 lab=vdd}
T {precharge of the second stage} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l41 lab=yq}
C {lab_pin.sym} 1180 600 0 0 {name=l42 lab=xq}
C {lab_pin.sym} 1220 630 0 0 {name=l43 lab=evq}
C {lab_pin.sym} 1220 600 0 0 {name=l44 lab=vss}
T {wider than the output stack so the second stage falls first} 1260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l45 lab=evq}
C {lab_pin.sym} 1780 600 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 1820 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l48 lab=vss}
T {clocked foot, same width as its partner} 1860 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l49 lab=qb}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=yq}
C {lab_pin.sym} 20 870 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=vdd}
T {output pull-up against a two-high stack} 60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l53 lab=qb}
C {lab_pin.sym} 580 900 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 620 930 0 0 {name=l55 lab=osq}
C {lab_pin.sym} 620 900 0 0 {name=l56 lab=vss}
T {narrow to keep the dip small when the output holds high} 660 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l57 lab=osq}
C {lab_pin.sym} 1180 900 0 0 {name=l58 lab=yq}
C {lab_pin.sym} 1220 930 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l60 lab=vss}
T {narrow to keep the dip small when the output holds high} 1260 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1780 900 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 1820 930 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1820 900 0 0 {name=l64 lab=vss}
T {output inverter, drives the next clock pin and wire} 1860 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M17 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l65 lab=out}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 20 1170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l68 lab=vdd}
T {twice the nmos for equal edges} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l69 lab=pum}
C {lab_pin.sym} 580 1200 0 0 {name=l70 lab=modin}
C {lab_pin.sym} 620 1170 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l72 lab=vdd}
T {parallel pull-up, sized for the 1.5 GHz precharge} 660 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l73 lab=pum}
C {lab_pin.sym} 1180 1200 0 0 {name=l74 lab=out}
C {lab_pin.sym} 1220 1170 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l76 lab=vdd}
T {parallel pull-up, sized for the 1.5 GHz precharge} 1260 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l77 lab=xm}
C {lab_pin.sym} 1780 1200 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 1820 1170 0 0 {name=l79 lab=pum}
C {lab_pin.sym} 1820 1200 0 0 {name=l80 lab=vdd}
T {clocked pull-up of the first stage} 1860 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l81 lab=xm}
C {lab_pin.sym} -20 1500 0 0 {name=l82 lab=modin}
C {lab_pin.sym} 20 1530 0 0 {name=l83 lab=pdm}
C {lab_pin.sym} 20 1500 0 0 {name=l84 lab=vss}
T {series pull-down, equal to the pull-up} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l85 lab=pdm}
C {lab_pin.sym} 580 1500 0 0 {name=l86 lab=out}
C {lab_pin.sym} 620 1530 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l88 lab=vss}
T {series pull-down, equal to the pull-up} 660 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l89 lab=ym}
C {lab_pin.sym} 1180 1500 0 0 {name=l90 lab=ck}
C {lab_pin.sym} 1220 1470 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1220 1500 0 0 {name=l92 lab=vdd}
T {precharge of the second stage} 1260 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=M24 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l93 lab=ym}
C {lab_pin.sym} 1780 1500 0 0 {name=l94 lab=xm}
C {lab_pin.sym} 1820 1530 0 0 {name=l95 lab=evm}
C {lab_pin.sym} 1820 1500 0 0 {name=l96 lab=vss}
T {wider than the output stack so the second stage falls first} 1860 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M25 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l97 lab=evm}
C {lab_pin.sym} -20 1800 0 0 {name=l98 lab=ck}
C {lab_pin.sym} 20 1830 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l100 lab=vss}
T {clocked foot, same width as its partner} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=M26 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1830 0 0 {name=l101 lab=mb}
C {lab_pin.sym} 580 1800 0 0 {name=l102 lab=ym}
C {lab_pin.sym} 620 1770 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 620 1800 0 0 {name=l104 lab=vdd}
T {output pull-up against a two-high stack} 660 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M27 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l105 lab=mb}
C {lab_pin.sym} 1180 1800 0 0 {name=l106 lab=ck}
C {lab_pin.sym} 1220 1830 0 0 {name=l107 lab=osm}
C {lab_pin.sym} 1220 1800 0 0 {name=l108 lab=vss}
T {narrow to keep the dip small when the output holds high} 1260 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=M28 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l109 lab=osm}
C {lab_pin.sym} 1780 1800 0 0 {name=l110 lab=ym}
C {lab_pin.sym} 1820 1830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1820 1800 0 0 {name=l112 lab=vss}
T {narrow to keep the dip small when the output holds high} 1860 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l113 lab=m}
C {lab_pin.sym} -20 2100 0 0 {name=l114 lab=mb}
C {lab_pin.sym} 20 2130 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l116 lab=vss}
T {small, drives one gate pair} 60 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2130 0 0 {name=l117 lab=m}
C {lab_pin.sym} 580 2100 0 0 {name=l118 lab=mb}
C {lab_pin.sym} 620 2070 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 620 2100 0 0 {name=l120 lab=vdd}
T {small, drives one gate pair} 660 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l121 lab=eb}
C {lab_pin.sym} 1180 2100 0 0 {name=l122 lab=m}
C {lab_pin.sym} 1220 2130 0 0 {name=l123 lab=sw}
C {lab_pin.sym} 1220 2100 0 0 {name=l124 lab=vss}
T {swallow gate, two in series} 1260 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2100 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 0 {name=l125 lab=sw}
C {lab_pin.sym} 1780 2100 0 0 {name=l126 lab=p}
C {lab_pin.sym} 1820 2130 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1820 2100 0 0 {name=l128 lab=vss}
T {swallow gate, two in series} 1860 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l129 lab=eb}
C {lab_pin.sym} -20 2400 0 0 {name=l130 lab=m}
C {lab_pin.sym} 20 2370 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l132 lab=vdd}
T {swallow gate pull-up} 60 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2430 0 0 {name=l133 lab=eb}
C {lab_pin.sym} 580 2400 0 0 {name=l134 lab=p}
C {lab_pin.sym} 620 2370 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 620 2400 0 0 {name=l136 lab=vdd}
T {swallow gate pull-up} 660 2380 0 0 0.2 0.2 {}
