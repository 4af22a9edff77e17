v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coupling} -360 -80 0 0 0.3 0.3 {}
T {input cell} -60 -220 0 0 0.3 0.3 {}
T {driver} 260 -220 0 0 0.3 0.3 {}
T {feedback} -60 -320 0 0 0.3 0.3 {}
T {C1 couples the ring node into the input cell,
and R1 holds the cell's input at the cell's own
threshold, so the ring node is sliced at its
mean whatever its swing. The driver has the
input cell's P over N and lengths, so it slices
mid at the same threshold. R1 against C1 loads
band 0 more than band 7, which sets the range
ends.} -420 200 0 0 0.2 0.2 {}
N -80 -160 20 -160 {lab=vdd}
N 20 -160 320 -160 {lab=vdd}
N -80 160 20 160 {lab=vss}
N 20 160 320 160 {lab=vss}
N 20 -160 20 -90 {lab=vdd}
N 20 90 20 160 {lab=vss}
N 320 -160 320 -90 {lab=vdd}
N 320 90 320 160 {lab=vss}
N -440 0 -330 0 {lab=in}
N -270 0 -120 0 {lab=g}
N -120 0 -40 0 {lab=g}
N -120 -240 -120 0 {lab=g}
N -120 -240 30 -240 {lab=g}
N 90 -240 160 -240 {lab=mid}
N 160 -240 160 0 {lab=mid}
N -40 -60 -20 -60 {lab=g}
N -40 -60 -40 0 {lab=g}
N -40 0 -40 60 {lab=g}
N -40 60 -20 60 {lab=g}
N 20 -30 20 0 {lab=mid}
N 20 0 20 30 {lab=mid}
N 20 0 160 0 {lab=mid}
N 160 0 260 0 {lab=mid}
N 260 -60 280 -60 {lab=mid}
N 260 -60 260 0 {lab=mid}
N 260 0 260 60 {lab=mid}
N 260 60 280 60 {lab=mid}
N 320 -30 320 0 {lab=out}
N 320 0 320 30 {lab=out}
N 320 0 500 0 {lab=out}
C {ipin.sym} -440 0 0 0 {name=p1 lab=in}
C {opin.sym} 500 0 0 0 {name=p2 lab=out}
C {iopin.sym} -80 -160 0 1 {name=p3 lab=vdd}
C {iopin.sym} -80 160 0 1 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 0 1 0 {name=C1 w=4.5u l=4.5u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 60 -240 1 0 {name=R1 w=0.5u l=12.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=5.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.2u w=2.8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M3 l=0.13u w=12u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -60 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M4 l=0.2u w=6.1u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 60 0 1 {name=l4 lab=vss}
