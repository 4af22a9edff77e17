v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage} -60 -220 0 0 0.3 0.3 {}
T {second stage} 260 -220 0 0 0.3 0.3 {}
T {last stage} 560 -220 0 0 0.3 0.3 {}
T {tap_dummy_out copies the first two
stages on every other tap.} -60 200 0 0 0.2 0.2 {}
T {The first NMOS is a little wider than a
P over N of 2 would give, which centres the
buffer's rise and fall delays on tap2's
edges.} 260 200 0 0 0.2 0.2 {}
T {about fan-out 6 into the serializer
clock pins and wire, ratio 2} 560 200 0 0 0.2 0.2 {}
N -200 -160 20 -160 {lab=vdd}
N 20 -160 320 -160 {lab=vdd}
N 320 -160 620 -160 {lab=vdd}
N -200 160 20 160 {lab=vss}
N 20 160 320 160 {lab=vss}
N 320 160 620 160 {lab=vss}
N 20 -160 20 -90 {lab=vdd}
N 20 90 20 160 {lab=vss}
N 320 -160 320 -90 {lab=vdd}
N 320 90 320 160 {lab=vss}
N 620 -160 620 -90 {lab=vdd}
N 620 90 620 160 {lab=vss}
N -200 0 -40 0 {lab=in}
N -40 -60 -20 -60 {lab=in}
N -40 -60 -40 0 {lab=in}
N -40 0 -40 60 {lab=in}
N -40 60 -20 60 {lab=in}
N 20 -30 20 0 {lab=first}
N 20 0 20 30 {lab=first}
N 20 0 260 0 {lab=first}
N 260 -60 280 -60 {lab=first}
N 260 -60 260 0 {lab=first}
N 260 0 260 60 {lab=first}
N 260 60 280 60 {lab=first}
N 320 -30 320 0 {lab=second}
N 320 0 320 30 {lab=second}
N 320 0 560 0 {lab=second}
N 560 -60 580 -60 {lab=second}
N 560 -60 560 0 {lab=second}
N 560 0 560 60 {lab=second}
N 560 60 580 60 {lab=second}
N 620 -30 620 0 {lab=out}
N 620 0 620 30 {lab=out}
N 620 0 800 0 {lab=out}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 800 0 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -160 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 160 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1 l=0.13u w=3u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 1 {name=l1 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M2 l=0.13u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 60 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -60 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 60 0 1 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -60 0 1 {name=l6 lab=vdd}
