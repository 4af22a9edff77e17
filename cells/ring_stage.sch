v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {base slice, 6 units} -40 -470 0 0 0.3 0.3 {}
T {band0 slice, 1 unit} 360 -470 0 0 0.3 0.3 {}
T {band1 slice, 2 units} 760 -470 0 0 0.3 0.3 {}
T {band2 slice, 4 units} 1160 -470 0 0 0.3 0.3 {}
T {Each band slice brings its own switching pair,
so the ratio of leg to switch stays the same at every band
and the added legs never sit in triode behind a fixed switch.} 1400 -300 0 0 0.2 0.2 {}
T {Band switches sit at the rails, which keeps
their diffusion off sn and sp.} 1400 300 0 0 0.2 0.2 {}
N -200 -400 20 -400 {lab=vdd}
N 20 -400 420 -400 {lab=vdd}
N 420 -400 820 -400 {lab=vdd}
N 820 -400 1220 -400 {lab=vdd}
N -200 400 20 400 {lab=vss}
N 20 400 420 400 {lab=vss}
N 420 400 820 400 {lab=vss}
N 820 400 1220 400 {lab=vss}
N 20 0 420 0 {lab=out}
N 420 0 820 0 {lab=out}
N 820 0 1220 0 {lab=out}
N 1220 0 1400 0 {lab=out}
N -200 40 -60 40 {lab=in}
N -60 40 340 40 {lab=in}
N 340 40 740 40 {lab=in}
N 740 40 1140 40 {lab=in}
N 20 -400 20 -270 {lab=vdd}
N 20 -210 20 -180 {lab=sp}
N 20 -180 20 -150 {lab=sp}
N 20 -90 20 0 {lab=out}
N 20 0 20 90 {lab=out}
N 20 150 20 180 {lab=sn}
N 20 180 20 210 {lab=sn}
N 20 270 20 400 {lab=vss}
N -60 -120 -20 -120 {lab=in}
N -60 -120 -60 40 {lab=in}
N -60 40 -60 120 {lab=in}
N -60 120 -20 120 {lab=in}
N 420 -400 420 -360 {lab=vdd}
N 420 -300 420 -270 {lab=pr0}
N 420 -210 420 -180 {lab=sp0}
N 420 -180 420 -150 {lab=sp0}
N 420 -90 420 0 {lab=out}
N 420 0 420 90 {lab=out}
N 420 150 420 180 {lab=sn0}
N 420 180 420 210 {lab=sn0}
N 420 270 420 300 {lab=nr0}
N 420 360 420 400 {lab=vss}
N 340 -120 380 -120 {lab=in}
N 340 -120 340 40 {lab=in}
N 340 40 340 120 {lab=in}
N 340 120 380 120 {lab=in}
N 820 -400 820 -360 {lab=vdd}
N 820 -300 820 -270 {lab=pr1}
N 820 -210 820 -180 {lab=sp1}
N 820 -180 820 -150 {lab=sp1}
N 820 -90 820 0 {lab=out}
N 820 0 820 90 {lab=out}
N 820 150 820 180 {lab=sn1}
N 820 180 820 210 {lab=sn1}
N 820 270 820 300 {lab=nr1}
N 820 360 820 400 {lab=vss}
N 740 -120 780 -120 {lab=in}
N 740 -120 740 40 {lab=in}
N 740 40 740 120 {lab=in}
N 740 120 780 120 {lab=in}
N 1220 -400 1220 -360 {lab=vdd}
N 1220 -300 1220 -270 {lab=pr2}
N 1220 -210 1220 -180 {lab=sp2}
N 1220 -180 1220 -150 {lab=sp2}
N 1220 -90 1220 0 {lab=out}
N 1220 0 1220 90 {lab=out}
N 1220 150 1220 180 {lab=sn2}
N 1220 180 1220 210 {lab=sn2}
N 1220 270 1220 300 {lab=nr2}
N 1220 360 1220 400 {lab=vss}
N 1140 -120 1180 -120 {lab=in}
N 1140 -120 1140 40 {lab=in}
N 1140 40 1140 120 {lab=in}
N 1140 120 1180 120 {lab=in}
C {ipin.sym} -200 40 0 0 {name=p1 lab=in}
C {opin.sym} 1400 0 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=vn}
C {ipin.sym} -400 -160 0 0 {name=p4 lab=vp}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=band2}
C {ipin.sym} -400 -80 0 0 {name=p6 lab=band1}
C {ipin.sym} -400 -40 0 0 {name=p7 lab=band0}
C {ipin.sym} -400 0 0 0 {name=p8 lab=bandb2}
C {ipin.sym} -400 40 0 0 {name=p9 lab=bandb1}
C {ipin.sym} -400 80 0 0 {name=p10 lab=bandb0}
C {iopin.sym} -200 -400 0 1 {name=p11 lab=vdd}
C {iopin.sym} -200 400 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1 l=0.5u w=720u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l1 lab=vp}
C {lab_pin.sym} 20 -240 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M2 l=0.13u w=63u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M3 l=0.13u w=22.5u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M4 l=0.5u w=240u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l5 lab=vn}
C {lab_pin.sym} 20 240 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -330 0 0 {name=M5 l=0.13u w=120u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -330 0 0 {name=l7 lab=bandb0}
C {lab_pin.sym} 420 -330 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=M6 l=0.5u w=120u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -240 0 0 {name=l9 lab=vp}
C {lab_pin.sym} 420 -240 0 1 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=M7 l=0.13u w=10.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -120 0 1 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M8 l=0.13u w=3.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M9 l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 240 0 0 {name=l13 lab=vn}
C {lab_pin.sym} 420 240 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 330 0 0 {name=M10 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 330 0 0 {name=l15 lab=band0}
C {lab_pin.sym} 420 330 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -330 0 0 {name=M11 l=0.13u w=240u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -330 0 0 {name=l17 lab=bandb1}
C {lab_pin.sym} 820 -330 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -240 0 0 {name=M12 l=0.5u w=240u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -240 0 0 {name=l19 lab=vp}
C {lab_pin.sym} 820 -240 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -120 0 0 {name=M13 l=0.13u w=21u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -120 0 1 {name=l21 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=M14 l=0.13u w=7.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=M15 l=0.5u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 240 0 0 {name=l23 lab=vn}
C {lab_pin.sym} 820 240 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 330 0 0 {name=M16 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 330 0 0 {name=l25 lab=band1}
C {lab_pin.sym} 820 330 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -330 0 0 {name=M17 l=0.13u w=480u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -330 0 0 {name=l27 lab=bandb2}
C {lab_pin.sym} 1220 -330 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=M18 l=0.5u w=480u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -240 0 0 {name=l29 lab=vp}
C {lab_pin.sym} 1220 -240 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=M19 l=0.13u w=42u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -120 0 1 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=M20 l=0.13u w=15u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=M21 l=0.5u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 240 0 0 {name=l33 lab=vn}
C {lab_pin.sym} 1220 240 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 330 0 0 {name=M22 l=0.13u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 330 0 0 {name=l35 lab=band2}
C {lab_pin.sym} 1220 330 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 20 -180 0 1 {name=l37 lab=sp}
C {lab_pin.sym} 20 180 0 1 {name=l38 lab=sn}
C {lab_pin.sym} 420 -180 0 1 {name=l39 lab=sp0}
C {lab_pin.sym} 420 180 0 1 {name=l40 lab=sn0}
C {lab_pin.sym} 820 -180 0 1 {name=l41 lab=sp1}
C {lab_pin.sym} 820 180 0 1 {name=l42 lab=sn1}
C {lab_pin.sym} 1220 -180 0 1 {name=l43 lab=sp2}
C {lab_pin.sym} 1220 180 0 1 {name=l44 lab=sn2}
