v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=fb}
C {opin.sym} -600 -520 0 0 {name=p3 lab=up}
C {opin.sym} -600 -480 0 0 {name=p4 lab=upb}
C {opin.sym} -600 -440 0 0 {name=p5 lab=dn}
C {opin.sym} -600 -400 0 0 {name=p6 lab=dnb}
C {opin.sym} -600 -360 0 0 {name=p7 lab=lockwin}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI1_ref l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ref_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {light load on the driving stage} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPI1_ref l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=ref_n}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {threshold near VDD/2} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNI2_ref l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=ref_i}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ref_n}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {equal edges on both flop clocks whatever drives the pin} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPI2_ref l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ref_n}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=ref_i}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {equal rise and fall} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNI1_fb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=fb_n}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {light load on the driving stage} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPI1_fb l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=fb_n}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {threshold near VDD/2} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MNI2_fb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=fb_i}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=fb_n}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vss}
T {equal edges on both flop clocks whatever drives the pin} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPI2_fb l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=fb_n}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=fb_i}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vdd}
T {equal rise and fall} 2840 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 200 0 0 {name=xref VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 180 0 0 {name=l33 lab=ref_i}
C {lab_pin.sym} -90 200 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} -90 220 0 0 {name=l35 lab=rstb}
C {lab_pin.sym} 90 180 0 0 {name=l36 lab=upq}
C {lab_pin.sym} 90 200 0 0 {name=l37 lab=upq_n}
T {up flop, D tied high} 40 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 200 0 0 {name=xfb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 310 180 0 0 {name=l38 lab=fb_i}
C {lab_pin.sym} 310 200 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 310 220 0 0 {name=l40 lab=rstb}
C {lab_pin.sym} 490 180 0 0 {name=l41 lab=dnq}
C {lab_pin.sym} 490 200 0 0 {name=l42 lab=dnq_n}
T {down flop, D tied high} 440 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 200 0 0 {name=xboth VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 180 0 0 {name=l43 lab=upq}
C {lab_pin.sym} 740 220 0 0 {name=l44 lab=dnq}
C {lab_pin.sym} 860 200 0 0 {name=l45 lab=both_b}
T {both high detect} 840 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1200 200 0 0 {name=xrdly VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1160 200 0 0 {name=l46 lab=both_b}
C {lab_pin.sym} 1240 200 0 0 {name=l47 lab=rst_d}
T {reset delay, sets the pump pulse at zero phase error} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MNR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l48 lab=rst_m}
C {lab_pin.sym} 1580 200 0 0 {name=l49 lab=rst_d}
C {lab_pin.sym} 1620 230 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l51 lab=vss}
T {trim of the reset delay, about 40 ps at tt} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MPR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l53 lab=rst_d}
C {lab_pin.sym} 2020 230 0 0 {name=l54 lab=rst_m}
C {lab_pin.sym} 2020 200 0 0 {name=l55 lab=vdd}
T {trim of the reset delay} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MNR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l56 lab=rstb}
C {lab_pin.sym} 2380 200 0 0 {name=l57 lab=rst_m}
C {lab_pin.sym} 2420 230 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l59 lab=vss}
T {drives both flop resets and the output gates} 2440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MPR2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2780 200 0 0 {name=l61 lab=rst_m}
C {lab_pin.sym} 2820 230 0 0 {name=l62 lab=rstb}
C {lab_pin.sym} 2820 200 0 0 {name=l63 lab=vdd}
T {drives both flop resets and the output gates} 2840 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 400 0 0 {name=xgup VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 380 0 0 {name=l64 lab=upq}
C {lab_pin.sym} -60 420 0 0 {name=l65 lab=rstb}
C {lab_pin.sym} 60 400 0 0 {name=l66 lab=upg_b}
T {ends up as soon as reset is asserted, because the flop reset-to-Q delay alone exceeds 400 ps at ss_hot} 40 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 400 0 0 {name=xgdn VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 380 0 0 {name=l67 lab=dnq}
C {lab_pin.sym} 340 420 0 0 {name=l68 lab=rstb}
C {lab_pin.sym} 460 400 0 0 {name=l69 lab=dng_b}
T {ends dn with reset, same as up} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNA_up l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l70 lab=up_n1}
C {lab_pin.sym} 780 400 0 0 {name=l71 lab=upg_b}
C {lab_pin.sym} 820 430 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l73 lab=vss}
T {first of two inversions} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPA_up l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l75 lab=upg_b}
C {lab_pin.sym} 1220 430 0 0 {name=l76 lab=up_n1}
C {lab_pin.sym} 1220 400 0 0 {name=l77 lab=vdd}
T {first of two inversions} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNB_up l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l78 lab=upb}
C {lab_pin.sym} 1580 400 0 0 {name=l79 lab=up_n1}
C {lab_pin.sym} 1620 430 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l81 lab=vss}
T {drives pump switch gates} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MPB_up l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l83 lab=up_n1}
C {lab_pin.sym} 2020 430 0 0 {name=l84 lab=upb}
C {lab_pin.sym} 2020 400 0 0 {name=l85 lab=vdd}
T {drives pump switch gates} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MNT_up l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l86 lab=up_n2}
C {lab_pin.sym} 2380 400 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2420 430 0 0 {name=l88 lab=upg_b}
C {lab_pin.sym} 2420 400 0 0 {name=l89 lab=vss}
T {always-on pass gate matches one inverter delay} 2440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MPT_up l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l90 lab=up_n2}
C {lab_pin.sym} 2780 400 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2820 430 0 0 {name=l92 lab=upg_b}
C {lab_pin.sym} 2820 400 0 0 {name=l93 lab=vdd}
T {always-on pass gate matches one inverter delay} 2840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNC_up l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l94 lab=up}
C {lab_pin.sym} -20 600 0 0 {name=l95 lab=up_n2}
C {lab_pin.sym} 20 630 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l97 lab=vss}
T {true driver, same as the complement} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPC_up l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l99 lab=up_n2}
C {lab_pin.sym} 420 630 0 0 {name=l100 lab=up}
C {lab_pin.sym} 420 600 0 0 {name=l101 lab=vdd}
T {true driver, same as the complement} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNA_dn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l102 lab=dn_n1}
C {lab_pin.sym} 780 600 0 0 {name=l103 lab=dng_b}
C {lab_pin.sym} 820 630 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l105 lab=vss}
T {first of two inversions} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPA_dn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l107 lab=dng_b}
C {lab_pin.sym} 1220 630 0 0 {name=l108 lab=dn_n1}
C {lab_pin.sym} 1220 600 0 0 {name=l109 lab=vdd}
T {first of two inversions} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNB_dn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l110 lab=dnb}
C {lab_pin.sym} 1580 600 0 0 {name=l111 lab=dn_n1}
C {lab_pin.sym} 1620 630 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l113 lab=vss}
T {drives pump switch gates} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPB_dn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l115 lab=dn_n1}
C {lab_pin.sym} 2020 630 0 0 {name=l116 lab=dnb}
C {lab_pin.sym} 2020 600 0 0 {name=l117 lab=vdd}
T {drives pump switch gates} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MNT_dn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l118 lab=dn_n2}
C {lab_pin.sym} 2380 600 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2420 630 0 0 {name=l120 lab=dng_b}
C {lab_pin.sym} 2420 600 0 0 {name=l121 lab=vss}
T {always-on pass gate matches one inverter delay} 2440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MPT_dn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l122 lab=dn_n2}
C {lab_pin.sym} 2780 600 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2820 630 0 0 {name=l124 lab=dng_b}
C {lab_pin.sym} 2820 600 0 0 {name=l125 lab=vdd}
T {always-on pass gate matches one inverter delay} 2840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNC_dn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l126 lab=dn}
C {lab_pin.sym} -20 800 0 0 {name=l127 lab=dn_n2}
C {lab_pin.sym} 20 830 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l129 lab=vss}
T {true driver, same as the complement} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPC_dn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l131 lab=dn_n2}
C {lab_pin.sym} 420 830 0 0 {name=l132 lab=dn}
C {lab_pin.sym} 420 800 0 0 {name=l133 lab=vdd}
T {true driver, same as the complement} 440 740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 800 800 0 0 {name=xd1r VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 800 0 0 {name=l134 lab=ref_i}
C {lab_pin.sym} 840 800 0 0 {name=l135 lab=ref_d1}
T {window delay, about 345 ps at tt} 840 740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1200 800 0 0 {name=xd2r VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1160 800 0 0 {name=l136 lab=ref_d1}
C {lab_pin.sym} 1240 800 0 0 {name=l137 lab=ref_d2}
T {window delay, about 345 ps at tt} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1600 800 0 0 {name=xd3r VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1560 800 0 0 {name=l138 lab=ref_d2}
C {lab_pin.sym} 1640 800 0 0 {name=l139 lab=ref_d3}
T {window delay, about 345 ps at tt} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2000 800 0 0 {name=xd4r VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1960 800 0 0 {name=l140 lab=ref_d3}
C {lab_pin.sym} 2040 800 0 0 {name=l141 lab=ref_d4}
T {adds 115 ps for the detector latency, so 200 ps of error stays clean at ss and -40 C} 2040 740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2400 800 0 0 {name=xd1f VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2360 800 0 0 {name=l142 lab=fb_i}
C {lab_pin.sym} 2440 800 0 0 {name=l143 lab=fb_d1}
T {window delay, about 345 ps at tt} 2440 740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2800 800 0 0 {name=xd2f VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2760 800 0 0 {name=l144 lab=fb_d1}
C {lab_pin.sym} 2840 800 0 0 {name=l145 lab=fb_d2}
T {window delay, about 345 ps at tt} 2840 740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 1000 0 0 {name=xd3f VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1000 0 0 {name=l146 lab=fb_d2}
C {lab_pin.sym} 40 1000 0 0 {name=l147 lab=fb_d3}
T {window delay, about 345 ps at tt} 40 940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 400 1000 0 0 {name=xd4f VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 1000 0 0 {name=l148 lab=fb_d3}
C {lab_pin.sym} 440 1000 0 0 {name=l149 lab=fb_d4}
T {adds 115 ps for the detector latency, so 200 ps of error stays clean at ss and -40 C} 440 940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 1000 0 0 {name=xwinup VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 710 980 0 0 {name=l150 lab=ref_d4}
C {lab_pin.sym} 710 1000 0 0 {name=l151 lab=up}
C {lab_pin.sym} 710 1020 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 890 980 0 0 {name=l153 lab=late_up}
C {lab_pin.sym} 890 1000 0 0 {name=l154 lab=late_up_n}
T {samples up 1 ns after ref, holds for the cycle} 840 940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 1000 0 0 {name=xwindn VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1110 980 0 0 {name=l155 lab=fb_d4}
C {lab_pin.sym} 1110 1000 0 0 {name=l156 lab=dn}
C {lab_pin.sym} 1110 1020 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1290 980 0 0 {name=l158 lab=late_dn}
C {lab_pin.sym} 1290 1000 0 0 {name=l159 lab=late_dn_n}
T {samples dn 1 ns after fb, holds for the cycle} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1600 1000 0 0 {name=xwin VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1540 980 0 0 {name=l160 lab=late_up}
C {lab_pin.sym} 1540 1020 0 0 {name=l161 lab=late_dn}
C {lab_pin.sym} 1660 1000 0 0 {name=l162 lab=lockwin}
T {either sign of phase error} 1640 940 0 0 0.2 0.2 {}
