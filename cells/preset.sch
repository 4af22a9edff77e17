v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vc1}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=preset_en}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=sel1}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=sel0}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=xinv_en VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=preset_en}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=enb}
T {enable complement} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 0 0 0 {name=xinv_s1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 0 0 0 {name=l3 lab=sel1}
C {lab_pin.sym} 440 0 0 0 {name=l4 lab=sel1b}
T {select complement} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 0 0 0 {name=xinv_s0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 0 0 0 {name=l5 lab=sel0}
C {lab_pin.sym} 840 0 0 0 {name=l6 lab=sel0b}
T {select complement} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1200 0 0 0 {name=xdec30 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1140 -40 0 0 {name=l7 lab=preset_en}
C {lab_pin.sym} 1140 0 0 0 {name=l8 lab=sel1b}
C {lab_pin.sym} 1140 40 0 0 {name=l9 lab=sel0b}
C {lab_pin.sym} 1260 0 0 0 {name=l10 lab=on30b}
T {sel = 00} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 0 0 0 {name=xdec50 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1540 -20 0 0 {name=l11 lab=preset_en}
C {lab_pin.sym} 1540 20 0 0 {name=l12 lab=sel0}
C {lab_pin.sym} 1660 0 0 0 {name=l13 lab=on50b}
T {sel = 01 or 11} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2000 0 0 0 {name=xdec70 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1940 -40 0 0 {name=l14 lab=preset_en}
C {lab_pin.sym} 1940 0 0 0 {name=l15 lab=sel1}
C {lab_pin.sym} 1940 40 0 0 {name=l16 lab=sel0b}
C {lab_pin.sym} 2060 0 0 0 {name=l17 lab=on70b}
T {sel = 10} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 0 0 0 {name=xinv30 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2360 0 0 0 {name=l18 lab=on30b}
C {lab_pin.sym} 2440 0 0 0 {name=l19 lab=on30}
T {switch drive} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2800 0 0 0 {name=xinv50 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2760 0 0 0 {name=l20 lab=on50b}
C {lab_pin.sym} 2840 0 0 0 {name=l21 lab=on50}
T {switch drive} 2840 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 200 0 0 {name=xinv70 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 200 0 0 {name=l22 lab=on70b}
C {lab_pin.sym} 40 200 0 0 {name=l23 lab=on70}
T {switch drive} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MHEAD l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l25 lab=enb}
C {lab_pin.sym} 420 230 0 0 {name=l26 lab=top}
C {lab_pin.sym} 420 200 0 0 {name=l27 lab=vdd}
T {about 25 ohm, taken out of the top unit} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MFOOT l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l28 lab=bot}
C {lab_pin.sym} 780 200 0 0 {name=l29 lab=preset_en}
C {lab_pin.sym} 820 230 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l31 lab=vss}
T {about 20 ohm, taken out of the bottom unit} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RS0 w=2u l=2.03u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l32 lab=top}
C {lab_pin.sym} 1200 230 0 0 {name=l33 lab=a1}
T {unit less the header, keeps the 0.7 tap exact} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RS1 w=2u l=2.22u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l34 lab=a1}
C {lab_pin.sym} 1600 230 0 0 {name=l35 lab=a2}
T {320 ohm unit, taps are ratios of equal units} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=RS2 w=2u l=2.22u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l36 lab=a2}
C {lab_pin.sym} 2000 230 0 0 {name=l37 lab=t70}
T {320 ohm unit, taps are ratios of equal units} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=RS3 w=2u l=2.22u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=l38 lab=t70}
C {lab_pin.sym} 2400 230 0 0 {name=l39 lab=b1}
T {320 ohm unit, taps are ratios of equal units} 2440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 200 0 0 {name=RS4 w=2u l=2.22u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2800 170 0 0 {name=l40 lab=b1}
C {lab_pin.sym} 2800 230 0 0 {name=l41 lab=t50}
T {320 ohm unit, taps are ratios of equal units} 2840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RS5 w=2u l=2.22u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l42 lab=t50}
C {lab_pin.sym} 0 430 0 0 {name=l43 lab=b2}
T {320 ohm unit, taps are ratios of equal units} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RS6 w=2u l=2.22u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l44 lab=b2}
C {lab_pin.sym} 400 430 0 0 {name=l45 lab=t30}
T {320 ohm unit, taps are ratios of equal units} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RS7 w=2u l=2.22u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l46 lab=t30}
C {lab_pin.sym} 800 430 0 0 {name=l47 lab=c1}
T {320 ohm unit, taps are ratios of equal units} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RS8 w=2u l=2.22u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l48 lab=c1}
C {lab_pin.sym} 1200 430 0 0 {name=l49 lab=c2}
T {320 ohm unit, taps are ratios of equal units} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RS9 w=2u l=2.07u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l50 lab=c2}
C {lab_pin.sym} 1600 430 0 0 {name=l51 lab=bot}
T {unit less the footer, keeps the 0.3 tap exact} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MT30 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l52 lab=vc1}
C {lab_pin.sym} 1980 400 0 0 {name=l53 lab=on30}
C {lab_pin.sym} 2020 430 0 0 {name=l54 lab=t30}
C {lab_pin.sym} 2020 400 0 0 {name=l55 lab=vss}
T {about 200 ohm at the 0.3 tap, NMOS alone} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MT50 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l56 lab=vc1}
C {lab_pin.sym} 2380 400 0 0 {name=l57 lab=on50}
C {lab_pin.sym} 2420 430 0 0 {name=l58 lab=t50}
C {lab_pin.sym} 2420 400 0 0 {name=l59 lab=vss}
T {NMOS alone, wide because mid-rail overdrive is under 0.1 V at ss and -40 C} 2440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MT70N l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l60 lab=vc1}
C {lab_pin.sym} 2780 400 0 0 {name=l61 lab=on70}
C {lab_pin.sym} 2820 430 0 0 {name=l62 lab=t70}
C {lab_pin.sym} 2820 400 0 0 {name=l63 lab=vss}
T {carries the first part of an upward step, where the small PMOS alone is slew limited near 60 uA at ss and -40 C} 2840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MT70 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l64 lab=vc1}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=on70b}
C {lab_pin.sym} 20 630 0 0 {name=l66 lab=t70}
C {lab_pin.sym} 20 600 0 0 {name=l67 lab=vdd}
T {PMOS alone and kept to 6 um, because its drain junction is the main leakage into vc1 at 125 C} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MKEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l69 lab=preset_en}
C {lab_pin.sym} 420 630 0 0 {name=l70 lab=kp}
C {lab_pin.sym} 420 600 0 0 {name=l71 lab=vdd}
T {keeper runs only while the string is off} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MKP l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l72 lab=kp}
C {lab_pin.sym} 780 600 0 0 {name=l73 lab=t50}
C {lab_pin.sym} 820 630 0 0 {name=l74 lab=t50}
C {lab_pin.sym} 820 600 0 0 {name=l75 lab=vdd}
T {long diode, about 1 uA} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MKN l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l76 lab=t50}
C {lab_pin.sym} 1180 600 0 0 {name=l77 lab=t50}
C {lab_pin.sym} 1220 630 0 0 {name=l78 lab=kn}
C {lab_pin.sym} 1220 600 0 0 {name=l79 lab=vss}
T {long diode, about 1 uA} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MKNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l80 lab=kn}
C {lab_pin.sym} 1580 600 0 0 {name=l81 lab=enb}
C {lab_pin.sym} 1620 630 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l83 lab=vss}
T {keeper runs only while the string is off} 1640 540 0 0 0.2 0.2 {}
