v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -560 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=first}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {first stage, replicated by tap_dummy_out} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2 l=0.13u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l5 lab=first}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
T {first stage, replicated by tap_dummy_out} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=second}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=first}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {second stage, replicated by tap_dummy_out} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l13 lab=second}
C {lab_pin.sym} 580 300 0 0 {name=l14 lab=first}
C {lab_pin.sym} 620 270 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l16 lab=vdd}
T {second stage, replicated by tap_dummy_out} 660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l17 lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=second}
C {lab_pin.sym} 20 630 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l20 lab=vss}
T {about fan-out 6 into the serializer clock pins and wire} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l21 lab=out}
C {lab_pin.sym} 580 600 0 0 {name=l22 lab=second}
C {lab_pin.sym} 620 570 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l24 lab=vdd}
T {ratio 2 gives the closest rise and fall with the least duty shift} 660 580 0 0 0.2 0.2 {}
