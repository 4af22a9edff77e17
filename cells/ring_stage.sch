v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=vn}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=vp}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=band2}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=band1}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=band0}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=bandb2}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=bandb1}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=bandb0}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.26u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=sn}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {switching nmos, starving W/L 4x this at band 3} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M2 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l5 lab=out}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 540 -30 0 0 {name=l7 lab=sp}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
T {switching pmos, sized for equal rise and fall delay} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=0.5u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=sn}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vn}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {base leg m0 = 10 nmos units} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=M4 l=0.5u w=30u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 30 0 0 {name=l13 lab=sp}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=vp}
C {lab_pin.sym} 1180 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vdd}
T {base leg m0 = 10 pmos units} 1200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=M5 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 lab=sn}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=band0}
C {lab_pin.sym} 1500 30 0 0 {name=l19 lab=ns0}
C {lab_pin.sym} 1500 0 0 0 {name=l20 lab=vss}
T {band0 switch, leg width at minimum length} 1520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M6 l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=ns0}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=vn}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
T {band0 leg, 4 nmos units} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M7 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l25 lab=sp}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=bandb0}
C {lab_pin.sym} 220 170 0 0 {name=l27 lab=ps0}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=vdd}
T {band0 switch, leg width at minimum length} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M8 l=0.5u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l29 lab=ps0}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=vp}
C {lab_pin.sym} 540 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l32 lab=vdd}
T {band0 leg, 4 pmos units} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=M9 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l33 lab=sn}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=band1}
C {lab_pin.sym} 860 230 0 0 {name=l35 lab=ns1}
C {lab_pin.sym} 860 200 0 0 {name=l36 lab=vss}
T {band1 switch, leg width at minimum length} 880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=M10 l=0.5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l37 lab=ns1}
C {lab_pin.sym} 1140 200 0 0 {name=l38 lab=vn}
C {lab_pin.sym} 1180 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l40 lab=vss}
T {band1 leg, 8 nmos units} 1200 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 200 0 0 {name=M11 l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l41 lab=sp}
C {lab_pin.sym} 1460 200 0 0 {name=l42 lab=bandb1}
C {lab_pin.sym} 1500 170 0 0 {name=l43 lab=ps1}
C {lab_pin.sym} 1500 200 0 0 {name=l44 lab=vdd}
T {band1 switch, leg width at minimum length} 1520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M12 l=0.5u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l45 lab=ps1}
C {lab_pin.sym} 1780 200 0 0 {name=l46 lab=vp}
C {lab_pin.sym} 1820 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1820 200 0 0 {name=l48 lab=vdd}
T {band1 leg, 8 pmos units} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M13 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l49 lab=sn}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=band2}
C {lab_pin.sym} 220 430 0 0 {name=l51 lab=ns2}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=vss}
T {band2 switch, leg width at minimum length} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=M14 l=0.5u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l53 lab=ns2}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=vn}
C {lab_pin.sym} 540 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l56 lab=vss}
T {band2 leg, 16 nmos units} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=M15 l=0.13u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 0 {name=l57 lab=sp}
C {lab_pin.sym} 820 400 0 0 {name=l58 lab=bandb2}
C {lab_pin.sym} 860 370 0 0 {name=l59 lab=ps2}
C {lab_pin.sym} 860 400 0 0 {name=l60 lab=vdd}
T {band2 switch, leg width at minimum length} 880 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 400 0 0 {name=M16 l=0.5u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 430 0 0 {name=l61 lab=ps2}
C {lab_pin.sym} 1140 400 0 0 {name=l62 lab=vp}
C {lab_pin.sym} 1180 370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l64 lab=vdd}
T {band2 leg, 16 pmos units} 1200 340 0 0 0.2 0.2 {}
