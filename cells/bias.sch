v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1300 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -1260 0 0 {name=p2 lab=bias_en}
C {opin.sym} -400 -1220 0 0 {name=p3 lab=vn}
C {opin.sym} -400 -1180 0 0 {name=p4 lab=vp}
C {iopin.sym} -400 -1140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -1100 0 0 {name=p6 lab=vss}
T {enable, and the reference current (about 10 uA) of the amplifier and regulator tails} 0 -1380 0 0 0.2 0.2 {}
N 0 -1300 560 -1300 {lab=vdd}
N 0 -700 560 -700 {lab=vss}
C {lab_pin.sym} 0 -1300 0 0 {name=la1 lab=vdd}
C {lab_pin.sym} 0 -700 0 0 {name=la2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -1180 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -1060 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -1180 0 1 {name=la3 lab=vdd}
C {lab_pin.sym} 80 -1060 0 1 {name=la4 lab=vss}
N 80 -1300 80 -1210 {}
N 80 -1150 80 -1090 {}
N 80 -1030 80 -700 {}
N 40 -1180 40 -1060 {}
N 0 -1120 40 -1120 {}
C {lab_pin.sym} 0 -1120 0 0 {name=la5 lab=bias_en}
N 80 -1120 160 -1120 {}
N 160 -1120 160 -1180 {}
N 160 -1180 220 -1180 {}
C {lab_wire.sym} 130 -1120 0 0 {name=la6 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -1180 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -1180 0 1 {name=la7 lab=vdd}
N 260 -1300 260 -1210 {}
N 260 -1150 260 -1110 {}
C {lab_wire.sym} 260 -1130 0 0 {name=la8 lab=rtop}
C {sg13g2_pr/rppd.sym} 260 -1080 0 0 {name=R1 w=0.5u l=154u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -960 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -960 0 1 {name=la9 lab=vss}
N 260 -1050 260 -990 {}
N 220 -960 220 -1020 {}
N 220 -1020 260 -1020 {}
N 260 -930 260 -700 {}
N 260 -1020 400 -1020 {}
N 400 -1020 400 -960 {}
N 400 -960 420 -960 {}
C {lab_wire.sym} 340 -1020 0 0 {name=la10 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -960 0 0 {name=M74 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -960 0 1 {name=la11 lab=vss}
N 460 -930 460 -700 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -1180 0 0 {name=M75 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -1180 0 1 {name=la12 lab=vdd}
N 460 -1300 460 -1210 {}
N 460 -1150 460 -990 {}
N 420 -1180 420 -1090 {}
N 420 -1090 460 -1090 {}
N 460 -1090 540 -1090 {}
C {lab_wire.sym} 510 -1090 0 0 {name=la13 lab=pb}
T {pmos bias of the rn regulator's tail} 360 -1260 0 0 0.2 0.2 {}
T {forcing amplifier: one pair with three mirrors, so gx can swing low enough for the degenerated M12} 760 -1380 0 0 0.2 0.2 {}
N 760 -1300 1620 -1300 {lab=vdd}
N 760 -600 1620 -600 {lab=vss}
C {lab_pin.sym} 760 -1300 0 0 {name=lb1 lab=vdd}
C {lab_pin.sym} 760 -600 0 0 {name=lb2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1180 0 1 {name=M44 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -1180 0 0 {name=lb3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1180 0 0 {name=M43 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -1180 0 1 {name=lb4 lab=vdd}
N 880 -1300 880 -1210 {}
N 1020 -1300 1020 -1210 {}
N 920 -1180 980 -1180 {}
N 950 -1180 950 -1120 {}
N 950 -1120 1020 -1120 {}
N 1020 -1150 1020 -1050 {}
C {lab_wire.sym} 1020 -1080 0 1 {name=lb5 lab=ldv}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1020 0 0 {name=M9 l=0.5u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -1020 0 0 {name=lb6 lab=vctrl}
C {lab_pin.sym} 1020 -1020 0 1 {name=lb7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -1180 0 1 {name=M10 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1180 0 0 {name=lb8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -1180 0 0 {name=M11 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -1180 0 1 {name=lb9 lab=vdd}
N 1220 -1300 1220 -1210 {}
N 1380 -1300 1380 -1210 {}
N 1260 -1180 1340 -1180 {}
N 1300 -1180 1300 -1120 {}
N 1300 -1120 1220 -1120 {}
N 1220 -1150 1220 -1050 {}
C {lab_wire.sym} 1220 -1080 0 0 {name=lb10 lab=ldx}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -1020 0 1 {name=M8 l=0.5u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -1020 0 1 {name=lb11 lab=x}
C {lab_pin.sym} 1220 -1020 0 0 {name=lb12 lab=vss}
N 1020 -990 1020 -960 {}
N 1020 -960 1220 -960 {}
N 1220 -960 1220 -990 {}
C {lab_wire.sym} 1170 -960 0 0 {name=lb13 lab=tailx}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -900 0 0 {name=M7 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {16 times the reference} 1140 -845 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -900 0 0 {name=lb14 lab=nb}
C {lab_pin.sym} 1120 -900 0 1 {name=lb15 lab=vss}
N 1120 -960 1120 -930 {}
C {lab_pin.sym} 1120 -870 0 1 {name=lb16 lab=vss}
N 880 -1150 880 -730 {}
C {lab_wire.sym} 880 -900 0 0 {name=lb17 lab=lm}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -700 0 1 {name=M45 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -700 0 0 {name=lb18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -700 0 0 {name=M46 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -700 0 1 {name=lb19 lab=vss}
N 920 -700 1340 -700 {}
N 960 -700 960 -760 {}
N 960 -760 880 -760 {}
N 880 -670 880 -600 {}
N 1380 -670 1380 -600 {}
N 1380 -1150 1380 -730 {}
N 1380 -1080 1620 -1080 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -1180 2 0 {name=C1 w=60u l=60u m=1 model=cap_cmim spiceprefix=X}
T {dominant pole, below the pole that R2 makes at x} 1530 -1240 0 0 0.2 0.2 {}
N 1500 -1300 1500 -1210 {}
N 1500 -1150 1500 -1080 {}
C {lab_pin.sym} 1620 -1080 0 1 {name=lb20 lab=gx}
T {long, so they add little noise} 930 -660 0 0 0.2 0.2 {}
T {V-to-I: M12 forces vctrl onto x across R2 and R2B, and M13 copies its current into the vn line} 1800 -1380 0 0 0.2 0.2 {}
N 1800 -1300 2500 -1300 {lab=vdd}
N 1800 -600 2500 -600 {lab=vss}
C {lab_pin.sym} 1800 -1300 0 0 {name=lc1 lab=vdd}
C {lab_pin.sym} 1800 -600 0 0 {name=lc2 lab=vss}
C {sg13g2_pr/rppd.sym} 1960 -1240 0 0 {name=RD12[13:0] w=1u l=11.8u model=rppd body=vss spiceprefix=X b=0 m=1}
T {14 units, each degenerated by 0.15 V at 0.7 VDD, 1.14 V and 125 C} 1800 -1345 0 0 0.2 0.2 {}
N 1960 -1300 1960 -1270 {}
N 1960 -1210 1960 -1180 {}
C {lab_wire.sym} 1960 -1195 0 0 {name=lc3 lab=s12[13:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -1150 0 1 {name=M12[13:0] l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -1150 0 0 {name=lc4 lab=vdd}
N 1960 -1120 1960 -990 {}
N 1880 -1030 1960 -1030 {}
C {lab_pin.sym} 1880 -1030 0 0 {name=lc5 lab=x}
C {sg13g2_pr/rsil.sym} 1960 -960 0 0 {name=R2 w=2u l=44.3u model=rsil body=vss spiceprefix=X b=1 m=1}
T {R_s/24 with R2B, 29 % rsil so the leg current falls by about 0.1 %/K} 1990 -990 0 0 0.2 0.2 {}
N 1960 -930 1960 -870 {}
C {lab_wire.sym} 1960 -900 0 0 {name=lc6 lab=xm}
C {sg13g2_pr/rppd.sym} 1960 -840 0 0 {name=R2B w=2u l=10.6u model=rppd body=vss spiceprefix=X b=1 m=4}
N 1960 -810 1960 -600 {}
N 2000 -1150 2220 -1150 {}
N 2110 -1150 2110 -1060 {}
C {lab_pin.sym} 2110 -1060 0 0 {name=lc7 lab=gx}
C {sg13g2_pr/rppd.sym} 2260 -1240 0 0 {name=RD13[13:0] w=1u l=11.8u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2260 -1300 2260 -1270 {}
N 2260 -1210 2260 -1180 {}
C {lab_wire.sym} 2260 -1195 0 1 {name=lc8 lab=s13[13:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -1150 0 0 {name=M13[13:0] l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -1150 0 1 {name=lc9 lab=vdd}
T {degenerated as M12, and feeds the vn line directly} 2290 -1120 0 0 0.2 0.2 {}
N 2260 -1120 2260 -1040 {}
N 2260 -1040 2380 -1040 {}
C {lab_pin.sym} 2380 -1040 0 1 {name=lc10 lab=vn}
T {leg lines: replicas of the ring's unit legs, their drains held where the ring holds its sn and sp} 0 -80 0 0 0.2 0.2 {}
N 0 0 400 0 {lab=vdd}
N 0 900 400 900 {lab=vss}
C {lab_pin.sym} 0 0 0 0 {name=ld1 lab=vdd}
C {lab_pin.sym} 0 900 0 0 {name=ld2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 120 0 1 {name=M30 l=0.5u w=2880u ng=480 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vp line, 24 pmos leg units} 140 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 120 0 0 {name=ld3 lab=vdd}
N 60 0 60 90 {}
N 60 150 60 210 {}
N 60 180 0 180 {}
C {lab_pin.sym} 0 180 0 0 {name=ld4 lab=rp}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 240 0 1 {name=M39 l=0.5u w=1440u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 240 0 1 {name=ld5 lab=cp}
C {lab_pin.sym} 60 240 0 0 {name=ld6 lab=vdd}
N 60 270 60 410 {}
N 100 120 130 120 {}
N 130 120 130 330 {}
N 130 330 60 330 {}
N 60 330 0 330 {}
C {lab_pin.sym} 0 330 0 0 {name=ld7 lab=vp}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 440 0 1 {name=M48 l=1u w=720u ng=90 m=1 model=sg13_lv_nmos spiceprefix=X}
T {18 units against M37's 24: its drain sits about 0.5 V higher,
and at full width it would hold rm2 above rn} 140 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 440 0 1 {name=ld8 lab=cn}
C {lab_pin.sym} 60 440 0 0 {name=ld9 lab=vss}
N 60 470 60 550 {}
C {lab_wire.sym} 60 510 0 0 {name=ld10 lab=rm2}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 580 0 1 {name=M29 l=0.5u w=960u ng=240 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 580 0 0 {name=ld11 lab=vss}
N 60 610 60 900 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 580 0 0 {name=M28 l=0.5u w=960u ng=240 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vn line, 24 nmos leg units; M29 copies it into the vp line} 280 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 580 0 1 {name=ld12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 440 0 0 {name=M37 l=1u w=960u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 440 0 0 {name=ld13 lab=cn}
C {lab_pin.sym} 260 440 0 1 {name=ld14 lab=vss}
N 100 580 220 580 {}
N 160 580 160 360 {}
N 160 360 260 360 {}
N 260 300 260 410 {}
C {lab_pin.sym} 260 300 0 1 {name=ld15 lab=vn}
N 260 470 260 550 {}
N 260 510 340 510 {}
C {lab_pin.sym} 340 510 0 1 {name=ld16 lab=rn}
N 260 610 260 900 {}
T {fixed part: VDD/2 from the filtered tap forced across R7 and R7B (3 R2, the same mix), and M25 adds its copy into vn through R14 and R15} 600 -80 0 0 0.2 0.2 {}
N 600 0 1400 0 {lab=vdd}
N 600 900 1400 900 {lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=le1 lab=vdd}
C {lab_pin.sym} 600 900 0 0 {name=le2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 120 0 1 {name=M22 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 0 {name=le3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 120 0 0 {name=M23 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 120 0 1 {name=le4 lab=vdd}
N 720 0 720 90 {}
N 880 0 880 90 {}
N 760 120 840 120 {}
N 800 120 800 180 {}
N 800 180 720 180 {}
N 720 150 720 250 {}
C {lab_wire.sym} 720 220 0 0 {name=le5 lab=ldf}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 280 0 0 {name=M20 l=2u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 280 0 0 {name=le6 lab=xf}
C {lab_pin.sym} 720 280 0 1 {name=le7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 280 0 1 {name=M21 l=2u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long, so the pair's unequal drain voltages shift it little} 700 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 280 0 1 {name=le8 lab=tapf}
C {lab_pin.sym} 880 280 0 0 {name=le9 lab=vss}
N 880 150 880 250 {}
N 880 200 960 200 {}
C {lab_pin.sym} 960 200 0 1 {name=le10 lab=gf}
N 720 310 720 340 {}
N 720 340 880 340 {}
N 880 340 880 310 {}
C {lab_wire.sym} 850 340 0 0 {name=le11 lab=tailf}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=M19 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=le12 lab=nb}
C {lab_pin.sym} 800 400 0 1 {name=le13 lab=vss}
N 800 340 800 370 {}
N 800 430 800 900 {}
C {sg13g2_pr/rppd.sym} 1080 110 0 0 {name=RD24 w=2u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1080 0 1080 80 {}
N 1080 140 1080 200 {}
C {lab_wire.sym} 1080 170 0 0 {name=le14 lab=sf24}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 230 0 1 {name=M24 l=0.25u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 230 0 0 {name=le15 lab=vdd}
C {sg13g2_pr/rppd.sym} 1260 110 0 0 {name=RD25 w=2u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1260 0 1260 80 {}
N 1260 140 1260 200 {}
C {lab_wire.sym} 1260 170 0 1 {name=le16 lab=sf25}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 230 0 0 {name=M25 l=0.25u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 230 0 1 {name=le17 lab=vdd}
N 1260 260 1260 320 {}
C {lab_pin.sym} 1260 320 0 1 {name=le18 lab=h}
N 1120 230 1220 230 {}
N 1170 230 1170 350 {}
C {lab_wire.sym} 1170 290 0 1 {name=le19 lab=gf}
C {sg13g2_pr/cap_cmim.sym} 1170 380 0 0 {name=C4 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
T {Miller capacitor across M24} 1200 370 0 0 0.2 0.2 {}
N 1170 410 1170 440 {}
C {lab_wire.sym} 1170 425 0 1 {name=le20 lab=zf}
C {sg13g2_pr/rppd.sym} 1170 470 0 0 {name=R13 w=1u l=26u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1170 500 1170 530 {}
N 1170 530 1080 530 {}
N 1080 260 1080 560 {}
N 1080 530 1020 530 {}
C {lab_pin.sym} 1020 530 0 0 {name=le21 lab=xf}
C {sg13g2_pr/rsil.sym} 1080 590 0 0 {name=R7 w=2u l=44.3u model=rsil body=vss spiceprefix=X b=5 m=1}
N 1080 620 1080 680 {}
C {lab_wire.sym} 1080 650 0 0 {name=le22 lab=xfm}
C {sg13g2_pr/rppd.sym} 1080 710 0 0 {name=R7B w=2u l=9.86u model=rppd body=vss spiceprefix=X b=5 m=4}
N 1080 740 1080 900 {}
T {both degenerated by about 0.15 V} 1290 150 0 0 0.2 0.2 {}
T {string taps at 11/12, 1/2 and 1/12 of VDD, 50 kohm so the tap charges C2 within the bypass} 0 1020 0 0 0.2 0.2 {}
N 0 1100 1400 1100 {lab=vdd}
N 0 1900 1400 1900 {lab=vss}
C {lab_pin.sym} 0 1100 0 0 {name=lf1 lab=vdd}
C {lab_pin.sym} 0 1900 0 0 {name=lf2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1180 0 0 {name=M5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1180 0 0 {name=lf3 lab=enb}
C {lab_pin.sym} 60 1180 0 1 {name=lf4 lab=vdd}
N 60 1100 60 1150 {}
N 60 1210 60 1240 {}
C {lab_wire.sym} 60 1225 0 0 {name=lf5 lab=stop}
C {sg13g2_pr/rppd.sym} 60 1270 0 0 {name=R3 w=1u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
N 60 1300 60 1330 {}
N 60 1315 140 1315 {}
C {lab_pin.sym} 140 1315 0 1 {name=lf6 lab=t11}
C {sg13g2_pr/rppd.sym} 60 1360 0 0 {name=R8 w=1u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
N 60 1390 60 1450 {}
C {sg13g2_pr/rppd.sym} 60 1480 0 0 {name=R9 w=1u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
N 60 1510 60 1570 {}
N 60 1540 140 1540 {}
C {lab_pin.sym} 140 1540 0 1 {name=lf7 lab=t1}
C {sg13g2_pr/rppd.sym} 60 1600 0 0 {name=R4 w=1u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
N 60 1630 60 1900 {}
N 60 1420 300 1420 {}
C {lab_wire.sym} 180 1420 0 0 {name=lf8 lab=tap}
T {fixed-part filter, 800 kohm and 3 pF} 720 1600 0 0 0.2 0.2 {}
N 300 1420 620 1420 {}
N 300 1420 300 1450 {}
C {sg13g2_pr/rhigh.sym} 300 1480 0 0 {name=R5 w=0.5u l=270u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 300 1510 300 1590 {}
N 300 1560 620 1560 {}
C {sg13g2_pr/cap_cmim.sym} 300 1620 0 0 {name=C2 w=44.7u l=44.7u m=1 model=cap_cmim spiceprefix=X}
N 300 1650 300 1900 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1480 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1480 0 0 {name=lf9 lab=byp}
C {lab_pin.sym} 460 1480 0 1 {name=lf10 lab=vss}
N 460 1420 460 1450 {}
N 460 1510 460 1560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1480 0 0 {name=M16 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {start-up bypass of R5, a transmission gate because VDD/2 leaves one device barely on at ff_cold} 330 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1480 0 0 {name=lf11 lab=bypb}
C {lab_pin.sym} 620 1480 0 1 {name=lf12 lab=vdd}
N 620 1420 620 1450 {}
N 620 1510 620 1560 {}
N 620 1560 700 1560 {}
C {lab_pin.sym} 700 1560 0 1 {name=lf13 lab=tapf}
T {bypass timer, about 600 ns after bias_en, so that the filters pull ge back from an overshoot hot} 860 1020 0 0 0.2 0.2 {}
N 900 1140 900 1170 {}
C {lab_pin.sym} 900 1140 0 0 {name=lf14 lab=bias_en}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=R6 w=0.5u l=700u model=rppd body=vss spiceprefix=X b=0 m=1}
N 900 1230 900 1290 {}
N 900 1260 1020 1260 {}
C {lab_wire.sym} 960 1260 0 0 {name=lf15 lab=dly}
C {sg13g2_pr/cap_cmim.sym} 900 1320 0 0 {name=C3 w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
N 900 1350 900 1900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1200 0 1 {name=lf16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1320 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1320 0 1 {name=lf17 lab=vss}
N 1020 1200 1020 1320 {}
N 1060 1100 1060 1170 {}
N 1060 1230 1060 1290 {}
N 1060 1350 1060 1900 {}
N 1060 1260 1200 1260 {}
N 1160 1260 1160 1400 {}
C {lab_pin.sym} 1160 1400 0 1 {name=lf18 lab=byp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1200 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1200 0 1 {name=lf19 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1320 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1320 0 1 {name=lf20 lab=vss}
N 1200 1200 1200 1320 {}
N 1240 1100 1240 1170 {}
N 1240 1230 1240 1290 {}
N 1240 1350 1240 1900 {}
N 1240 1260 1320 1260 {}
C {lab_pin.sym} 1320 1260 0 1 {name=lf21 lab=bypb}
T {disabled state: gx, gf and vp at vdd, vn at vss} 1600 1020 0 0 0.2 0.2 {}
N 1600 1100 2200 1100 {lab=vdd}
N 1600 1900 2200 1900 {lab=vss}
C {lab_pin.sym} 1600 1100 0 0 {name=lg1 lab=vdd}
C {lab_pin.sym} 1600 1900 0 0 {name=lg2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1200 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 1200 0 0 {name=lg3 lab=bias_en}
C {lab_pin.sym} 1680 1200 0 1 {name=lg4 lab=vdd}
N 1680 1100 1680 1170 {}
N 1680 1230 1680 1270 {}
C {lab_pin.sym} 1680 1270 0 1 {name=lg5 lab=gx}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 1200 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1200 0 0 {name=lg6 lab=bias_en}
C {lab_pin.sym} 1880 1200 0 1 {name=lg7 lab=vdd}
N 1880 1100 1880 1170 {}
N 1880 1230 1880 1270 {}
C {lab_pin.sym} 1880 1270 0 1 {name=lg8 lab=gf}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 1200 0 0 {name=M34 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1200 0 0 {name=lg9 lab=bias_en}
C {lab_pin.sym} 2080 1200 0 1 {name=lg10 lab=vdd}
N 2080 1100 2080 1170 {}
N 2080 1230 2080 1270 {}
C {lab_pin.sym} 2080 1270 0 1 {name=lg11 lab=vp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1500 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 1500 0 0 {name=lg12 lab=enb}
C {lab_pin.sym} 1680 1500 0 1 {name=lg13 lab=vss}
N 1680 1430 1680 1470 {}
C {lab_pin.sym} 1680 1430 0 1 {name=lg14 lab=vn}
N 1680 1530 1680 1900 {}
T {rn regulator: holds the vn line's replica drain rn at the VDD/12 tap through the shunt gate gsh} 0 2020 0 0 0.2 0.2 {}
N 0 2100 1300 2100 {lab=vdd}
N 0 2900 1300 2900 {lab=vss}
C {lab_pin.sym} 0 2100 0 0 {name=lh1 lab=vdd}
C {lab_pin.sym} 0 2900 0 0 {name=lh2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2180 0 0 {name=M50 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2180 0 0 {name=lh3 lab=pb}
C {lab_pin.sym} 260 2180 0 1 {name=lh4 lab=vdd}
N 260 2100 260 2150 {}
N 260 2210 260 2240 {}
N 160 2240 360 2240 {}
C {lab_wire.sym} 310 2240 0 0 {name=lh5 lab=otn}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 2300 0 0 {name=M52 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2300 0 0 {name=lh6 lab=t1}
C {lab_pin.sym} 160 2300 0 1 {name=lh7 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 2300 0 1 {name=M51 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 2300 0 1 {name=lh8 lab=rn}
C {lab_pin.sym} 360 2300 0 0 {name=lh9 lab=vdd}
N 160 2240 160 2270 {}
N 360 2240 360 2270 {}
N 160 2330 160 2390 {}
C {lab_wire.sym} 160 2345 0 1 {name=lh10 lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 2420 0 0 {name=M54 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 2420 0 1 {name=lh11 lab=vss}
N 120 2420 100 2420 {}
N 100 2420 100 2370 {}
N 100 2370 160 2370 {}
N 100 2370 40 2370 {}
C {lab_pin.sym} 40 2370 0 0 {name=lh12 lab=bn}
N 160 2450 160 2900 {}
N 360 2330 360 2390 {}
C {lab_wire.sym} 360 2345 0 0 {name=lh13 lab=an}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2420 0 1 {name=M53 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2420 0 0 {name=lh14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2420 0 0 {name=M55 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2420 0 1 {name=lh15 lab=vss}
N 400 2420 500 2420 {}
N 450 2420 450 2370 {}
N 450 2370 360 2370 {}
N 360 2450 360 2900 {}
N 540 2450 540 2900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2180 0 1 {name=M56 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2180 0 0 {name=lh16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2180 0 0 {name=M57 l=2u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2180 0 1 {name=lh17 lab=vdd}
T {long, so dn sits near an and cnr near bn, as their mirrors' inputs do; four times M56 to slew cn at start-up} 600 2050 0 0 0.2 0.2 {}
N 540 2100 540 2150 {}
N 720 2100 720 2150 {}
N 580 2180 680 2180 {}
N 630 2180 630 2240 {}
N 630 2240 540 2240 {}
N 540 2210 540 2390 {}
C {lab_wire.sym} 540 2310 0 0 {name=lh18 lab=dn}
N 720 2210 720 2390 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2420 0 0 {name=M58 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2420 0 0 {name=lh19 lab=bn}
C {lab_pin.sym} 720 2420 0 1 {name=lh20 lab=vss}
N 720 2450 720 2900 {}
N 720 2300 820 2300 {}
N 840 2300 1180 2300 {}
C {lab_pin.sym} 840 2300 0 0 {name=lh30 lab=fn}
C {lab_wire.sym} 800 2300 0 0 {name=lh21 lab=cnr}
T {gsh filter, about 6 Mohm and 2 pF onto h, bypassed at start-up;
it keeps the regulator's noise off the line replicas} 880 2500 0 0 0.2 0.2 {}
N 860 2300 860 2330 {}
C {sg13g2_pr/rhigh.sym} 860 2360 0 0 {name=R10 w=0.5u l=185u model=rhigh body=vss spiceprefix=X b=9 m=1}
N 860 2390 860 2470 {}
N 860 2440 1260 2440 {}
C {sg13g2_pr/cap_cmim.sym} 860 2500 0 0 {name=C5 w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
N 860 2530 860 2560 {}
C {lab_pin.sym} 860 2560 0 0 {name=lh31 lab=h}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2360 0 0 {name=M76 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2360 0 0 {name=lh22 lab=byp}
C {lab_pin.sym} 1020 2360 0 1 {name=lh23 lab=vss}
N 1020 2300 1020 2330 {}
N 1020 2390 1020 2440 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2360 0 0 {name=M77 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2360 0 0 {name=lh24 lab=bypb}
C {lab_pin.sym} 1180 2360 0 1 {name=lh25 lab=vdd}
N 1180 2300 1180 2330 {}
N 1180 2390 1180 2440 {}
C {lab_pin.sym} 1260 2440 0 1 {name=lh26 lab=gsh}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2700 0 0 {name=M73 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 0.6 uA; pulls rn below its tap while the lines are off,
or the regulator holds cn low and the bias never starts} 1000 2780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2700 0 0 {name=lh27 lab=nb}
C {lab_pin.sym} 1260 2700 0 1 {name=lh28 lab=vss}
N 1260 2640 1260 2670 {}
C {lab_pin.sym} 1260 2640 0 1 {name=lh29 lab=rn}
N 1260 2730 1260 2900 {}
T {rp regulator: holds the vp line's replica drain rp at the 11 VDD/12 tap through the gate ge;
the followers shift both inputs down so the pair stays out of triode} 1400 2000 0 0 0.2 0.2 {}
N 1400 2100 3100 2100 {lab=vdd}
N 1400 2900 3100 2900 {lab=vss}
C {lab_pin.sym} 1400 2100 0 0 {name=li1 lab=vdd}
C {lab_pin.sym} 1400 2900 0 0 {name=li2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2300 0 0 {name=M69 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2300 0 0 {name=li3 lab=rp}
C {lab_pin.sym} 1460 2300 0 1 {name=li4 lab=vss}
N 1460 2100 1460 2270 {}
N 1460 2330 1460 2530 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2560 0 0 {name=M71 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2560 0 0 {name=li5 lab=nb}
C {lab_pin.sym} 1460 2560 0 1 {name=li6 lab=vss}
N 1460 2590 1460 2900 {}
N 1460 2430 1600 2430 {}
C {lab_wire.sym} 1530 2430 0 0 {name=li7 lab=fa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 2300 0 0 {name=M63 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 2300 0 1 {name=li8 lab=vdd}
N 1640 2100 1640 2270 {}
N 1600 2300 1580 2300 {}
N 1580 2300 1580 2360 {}
N 1580 2360 1640 2360 {}
N 1640 2330 1640 2400 {}
C {lab_pin.sym} 1580 2300 0 0 {name=li9 lab=ap}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 2430 0 0 {name=M61 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 2430 0 1 {name=li10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2300 0 1 {name=M64 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 2300 0 0 {name=li11 lab=vdd}
N 1800 2100 1800 2270 {}
N 1840 2300 1860 2300 {}
N 1860 2300 1860 2360 {}
N 1860 2360 1800 2360 {}
N 1800 2330 1800 2400 {}
C {lab_pin.sym} 1860 2300 0 1 {name=li12 lab=bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2430 0 1 {name=M62 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 2430 0 0 {name=li13 lab=vss}
N 1640 2460 1640 2490 {}
N 1640 2490 1800 2490 {}
N 1800 2490 1800 2460 {}
C {lab_wire.sym} 1770 2490 0 0 {name=li14 lab=otp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2560 0 0 {name=M60 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2560 0 0 {name=li15 lab=nb}
C {lab_pin.sym} 1720 2560 0 1 {name=li16 lab=vss}
N 1720 2490 1720 2530 {}
N 1720 2590 1720 2900 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2300 0 1 {name=M70 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2300 0 1 {name=li17 lab=t11}
C {lab_pin.sym} 1980 2300 0 0 {name=li18 lab=vss}
N 1980 2100 1980 2270 {}
N 1980 2330 1980 2530 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2560 0 1 {name=M72 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2560 0 1 {name=li19 lab=nb}
C {lab_pin.sym} 1980 2560 0 0 {name=li20 lab=vss}
N 1980 2590 1980 2900 {}
N 1840 2430 1980 2430 {}
C {lab_wire.sym} 1910 2430 0 0 {name=li21 lab=fb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2180 0 0 {name=M65 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 2180 0 0 {name=li22 lab=ap}
C {lab_pin.sym} 2320 2180 0 1 {name=li23 lab=vdd}
N 2320 2100 2320 2150 {}
N 2320 2210 2320 2390 {}
C {lab_wire.sym} 2320 2300 0 0 {name=li24 lab=ep}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2420 0 1 {name=M66 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long, so ep sits near ap and cpr near bp, as their mirrors' inputs do} 2160 2000 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 2420 0 0 {name=li25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 2420 0 0 {name=M67 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 2420 0 1 {name=li26 lab=vss}
N 2360 2420 2440 2420 {}
N 2400 2420 2400 2360 {}
N 2400 2360 2320 2360 {}
N 2320 2450 2320 2900 {}
N 2480 2450 2480 2900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 2180 0 0 {name=M68 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 2180 0 0 {name=li27 lab=bp}
C {lab_pin.sym} 2480 2180 0 1 {name=li28 lab=vdd}
N 2480 2100 2480 2150 {}
N 2480 2210 2480 2390 {}
N 2480 2300 2580 2300 {}
N 2600 2300 2940 2300 {}
C {lab_pin.sym} 2600 2300 0 0 {name=li35 lab=fp}
C {lab_wire.sym} 2560 2300 0 0 {name=li29 lab=cpr}
N 2620 2300 2620 2330 {}
C {sg13g2_pr/rhigh.sym} 2620 2360 0 0 {name=R11 w=0.5u l=185u model=rhigh body=vss spiceprefix=X b=9 m=1}
N 2620 2390 2620 2440 {}
N 2620 2440 2700 2440 {}
C {lab_pin.sym} 2700 2440 0 1 {name=li37 lab=ge}
N 2780 2440 2940 2440 {}
C {lab_pin.sym} 2940 2440 0 1 {name=li38 lab=gb}
N 2980 2440 3100 2440 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 2360 0 0 {name=M78 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 2360 0 0 {name=li30 lab=byp}
C {lab_pin.sym} 2780 2360 0 1 {name=li31 lab=vss}
N 2780 2300 2780 2330 {}
N 2780 2390 2780 2440 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 2360 0 0 {name=M79 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 2360 0 0 {name=li32 lab=bypb}
C {lab_pin.sym} 2940 2360 0 1 {name=li33 lab=vdd}
N 2940 2300 2940 2330 {}
N 2940 2390 2940 2440 {}
C {sg13g2_pr/cap_cmim.sym} 3040 2300 2 0 {name=C6 w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
T {ge filter, as for gsh, onto vp} 2700 2500 0 0 0.2 0.2 {}
N 3040 2270 3040 2240 {}
C {lab_pin.sym} 3040 2240 0 1 {name=li36 lab=vp}
N 3040 2330 3040 2440 {}
C {lab_pin.sym} 3100 2440 0 1 {name=li34 lab=ge}
N 3100 2440 3200 2440 {}
N 3200 2440 3200 2490 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 2520 0 0 {name=M87 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 2520 0 0 {name=li39 lab=enb}
C {lab_pin.sym} 3200 2520 0 1 {name=li40 lab=vss}
N 3200 2550 3200 2580 {}
C {lab_pin.sym} 3200 2580 0 1 {name=li41 lab=vss}
T {holds ge at ground while bias_en is low, as C6 would lift it with vp, so that ge starts below its
operating point, where the rp regulator has the headroom to move it} 3240 2460 0 0 0.2 0.2 {}
T {cascode gates that follow the lines: cn sits a fixed drop above vn and cp a fixed drop above the gate ge,
which is held to vp by C6, so rn and rp stay at their taps as the line current moves and the slow
regulators only trim the drops} 0 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 3250 0 0 {name=R14 w=2u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
N 80 3220 80 3190 {}
C {lab_pin.sym} 80 3190 0 1 {name=lr14t lab=h}
N 80 3280 80 3310 {}
C {lab_pin.sym} 80 3310 0 1 {name=lr14b lab=cn}
C {sg13g2_pr/rppd.sym} 80 3450 0 0 {name=R15 w=2u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 80 3420 80 3390 {}
C {lab_pin.sym} 80 3390 0 1 {name=lr15t lab=cn}
N 80 3480 80 3510 {}
C {lab_pin.sym} 80 3510 0 1 {name=lr15b lab=vn}
T {M25's current runs through R14 and R15 into vn, and R15 sets cn - vn} 140 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 3300 0 0 {name=M82 l=0.5u w=192u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 3270 380 3240 {}
C {lab_pin.sym} 380 3240 0 1 {name=lm82s lab=h}
N 380 3330 380 3360 {}
C {lab_pin.sym} 380 3360 0 1 {name=lm82d lab=vn}
N 340 3300 300 3300 {}
C {lab_pin.sym} 300 3300 0 0 {name=lm82g lab=gsh}
C {lab_pin.sym} 380 3300 0 1 {name=lm82b lab=h}
T {shunt around R14 and R15, own well so vn moving does not change its current} 420 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 3200 0 0 {name=RD80 w=2u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1100 3170 1100 3140 {}
C {lab_pin.sym} 1100 3140 0 1 {name=lrd80t lab=vdd}
N 1100 3230 1100 3260 {}
C {lab_pin.sym} 1100 3260 0 1 {name=lrd80b lab=sf80}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3380 0 0 {name=M80 l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 3350 1100 3320 {}
C {lab_pin.sym} 1100 3320 0 1 {name=lm80s lab=sf80}
N 1100 3410 1100 3440 {}
C {lab_pin.sym} 1100 3440 0 1 {name=lm80d lab=cp}
N 1060 3380 1020 3380 {}
C {lab_pin.sym} 1020 3380 0 0 {name=lm80g lab=gf}
C {lab_pin.sym} 1100 3380 0 1 {name=lm80b lab=vdd}
T {an eighth of M25} 1140 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3600 0 0 {name=M81 l=1u w=192u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 3570 1100 3540 {}
C {lab_pin.sym} 1100 3540 0 1 {name=lm81s lab=cp}
N 1100 3630 1100 3660 {}
C {lab_pin.sym} 1100 3660 0 1 {name=lm81d lab=de}
N 1060 3600 1020 3600 {}
C {lab_pin.sym} 1020 3600 0 0 {name=lm81g lab=ge}
C {lab_pin.sym} 1100 3600 0 1 {name=lm81b lab=cp}
T {source follower onto cp in its own well, long so that cp moving shifts it little} 1140 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 3800 0 0 {name=R16 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1100 3770 1100 3740 {}
C {lab_pin.sym} 1100 3740 0 1 {name=lr16t lab=de}
N 1100 3830 1100 3860 {}
C {lab_pin.sym} 1100 3860 0 1 {name=lr16b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3200 0 0 {name=M83 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 3170 1820 3140 {}
C {lab_pin.sym} 1820 3140 0 1 {name=lm83d lab=vdd}
N 1820 3230 1820 3260 {}
C {lab_pin.sym} 1820 3260 0 1 {name=lm83s lab=fn}
N 1780 3200 1740 3200 {}
C {lab_pin.sym} 1740 3200 0 0 {name=lm83g lab=cnr}
C {lab_pin.sym} 1820 3200 0 1 {name=lm83b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3400 0 0 {name=M84 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 3370 1820 3340 {}
C {lab_pin.sym} 1820 3340 0 1 {name=lm84d lab=fn}
N 1820 3430 1820 3460 {}
C {lab_pin.sym} 1820 3460 0 1 {name=lm84s lab=vss}
N 1780 3400 1740 3400 {}
C {lab_pin.sym} 1740 3400 0 0 {name=lm84g lab=nb}
C {lab_pin.sym} 1820 3400 0 1 {name=lm84b lab=vss}
T {followers shift the regulators' outputs down, so their output stages stay where their mirrors' inputs sit} 1720 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3200 0 0 {name=M85 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 3170 2220 3140 {}
C {lab_pin.sym} 2220 3140 0 1 {name=lm85d lab=vdd}
N 2220 3230 2220 3260 {}
C {lab_pin.sym} 2220 3260 0 1 {name=lm85s lab=fp}
N 2180 3200 2140 3200 {}
C {lab_pin.sym} 2140 3200 0 0 {name=lm85g lab=cpr}
C {lab_pin.sym} 2220 3200 0 1 {name=lm85b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3400 0 0 {name=M86 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 3370 2220 3340 {}
C {lab_pin.sym} 2220 3340 0 1 {name=lm86d lab=fp}
N 2220 3430 2220 3460 {}
C {lab_pin.sym} 2220 3460 0 1 {name=lm86s lab=vss}
N 2180 3400 2140 3400 {}
C {lab_pin.sym} 2140 3400 0 0 {name=lm86g lab=nb}
C {lab_pin.sym} 2220 3400 0 1 {name=lm86b lab=vss}
C {sg13g2_pr/rhigh.sym} 2500 3300 0 0 {name=R17 w=0.5u l=30u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2500 3270 2500 3240 {}
C {lab_pin.sym} 2500 3240 0 1 {name=lr17t lab=gb}
N 2500 3330 2500 3360 {}
C {lab_pin.sym} 2500 3360 0 1 {name=lr17b lab=ge}
T {the ge bypass goes through R17, or the rp loop rings while it is bypassed} 2560 3290 0 0 0.2 0.2 {}
