v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=mid}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {copy of the divider input inverter} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 540 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
T {copy of the divider input inverter} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=end}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {copy of the divider second inverter} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 30 0 0 {name=l13 lab=end}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1180 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vdd}
T {copy of the divider second inverter} 1200 -60 0 0 0.2 0.2 {}
