v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p6 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=p7 lab=QB}
C {lab_pin.sym} 20 30 0 1 {name=p8 lab=Q}
C {lab_pin.sym} 20 0 0 1 {name=p9 lab=VDD}
T {pull-up, weakest so a write wins at sf, long to cut leakage} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p10 lab=Q}
C {lab_pin.sym} -20 200 0 0 {name=p11 lab=QB}
C {lab_pin.sym} 20 230 0 1 {name=p12 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=p13 lab=VSS}
T {pull-down, 2x access for read stability} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p14 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=p15 lab=Q}
C {lab_pin.sym} 420 30 0 1 {name=p16 lab=QB}
C {lab_pin.sym} 420 0 0 1 {name=p17 lab=VDD}
T {pull-up, weakest so a write wins at sf, long to cut leakage} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=p18 lab=QB}
C {lab_pin.sym} 380 200 0 0 {name=p19 lab=Q}
C {lab_pin.sym} 420 230 0 1 {name=p20 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=p21 lab=VSS}
T {pull-down, 2x access for read stability} 460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=p22 lab=BL}
C {lab_pin.sym} -220 400 0 0 {name=p23 lab=WL}
C {lab_pin.sym} -180 430 0 1 {name=p24 lab=Q}
C {lab_pin.sym} -180 400 0 1 {name=p25 lab=VSS}
T {access, minimum width for read margin, minimum length for leakage} -140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=p26 lab=BLB}
C {lab_pin.sym} 580 400 0 0 {name=p27 lab=WL}
C {lab_pin.sym} 620 430 0 1 {name=p28 lab=QB}
C {lab_pin.sym} 620 400 0 1 {name=p29 lab=VSS}
T {access, minimum width for read margin, minimum length for leakage} 660 380 0 0 0.2 0.2 {}
