v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input cell} -60 -220 0 0 0.3 0.3 {}
T {driver} 260 -220 0 0 0.3 0.3 {}
T {The input cell's threshold sits where the
ring node is high for half the period. Its
longer NMOS lowers that threshold without
speeding the fall at mid, and the driver's
NMOS over PMOS delays the tap's rise, so
both band ends slice alike.} -60 200 0 0 0.2 0.2 {}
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
N 320 -30 320 0 {lab=out}
N 320 0 320 30 {lab=out}
N 320 0 500 0 {lab=out}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 500 0 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -160 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 160 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=7.15u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.2u w=1.6u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M3 l=0.13u w=12u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -60 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M4 l=0.13u w=8u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 60 0 1 {name=l4 lab=vss}
