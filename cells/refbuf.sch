v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=in}
C {opin.sym} -600 -560 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input stage, small load on the 50 ohm line} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {threshold near VDD/2} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {sharp edge into the detector pin and its wire} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=out}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {equal rise and fall} 1240 -60 0 0 0.2 0.2 {}
