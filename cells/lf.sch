v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vc1}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 w=0.5u l=79.3u m=1 b=5 model=rsil body=vss spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=rmid}
T {22 kohm zero resistor with R1B, the rsil and rppd mix of R_s in the bias so R/R_s holds} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1B w=1u l=29.5u m=1 b=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l7 lab=rmid}
C {lab_pin.sym} 0 230 0 0 {name=l8 lab=vc1}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 w=40u l=40u m=10 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=vc1}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=vss}
T {24 pF integrating cap, ten 2.4 pF plates} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C2 w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=vss}
T {0.5 pF ripple cap} 840 -60 0 0 0.2 0.2 {}
