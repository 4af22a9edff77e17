v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {copy of the first inverter of outbuf} -60 -220 0 0 0.2 0.2 {}
T {its second inverter, the load of the first} 260 -220 0 0 0.2 0.2 {}
N -200 -160 20 -160 {lab=vdd}
N 20 -160 320 -160 {lab=vdd}
N -200 160 20 160 {lab=vss}
N 20 160 320 160 {lab=vss}
N 20 -160 20 -90 {lab=vdd}
N 20 90 20 160 {lab=vss}
N 320 -160 320 -90 {lab=vdd}
N 320 90 320 160 {lab=vss}
N -200 0 -40 0 {lab=in}
N -40 -60 -20 -60 {lab=in}
N -40 -60 -40 0 {lab=in}
N -40 0 -40 60 {lab=in}
N -40 60 -20 60 {lab=in}
N 20 -30 20 0 {lab=mid}
N 20 0 20 30 {lab=mid}
N 20 0 260 0 {lab=mid}
N 260 -60 280 -60 {lab=mid}
N 260 -60 260 0 {lab=mid}
N 260 0 260 60 {lab=mid}
N 260 60 280 60 {lab=mid}
N 320 -30 320 0 {lab=end}
N 320 0 320 30 {lab=end}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {iopin.sym} -200 -160 0 1 {name=p2 lab=vdd}
C {iopin.sym} -200 160 0 1 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=3u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -60 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 60 0 1 {name=l4 lab=vss}
