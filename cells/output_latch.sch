v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=OUT}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=OUTB}
C {opin.sym} -100 -140 0 0 {name=p3 lab=Q}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p6 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=p7 lab=OUTB}
C {lab_pin.sym} 20 30 0 1 {name=p8 lab=NA}
C {lab_pin.sym} 20 0 0 1 {name=p9 lab=VDD}
T {NOR pull-up on the input, on in standby so minimum length and wide for the 0.9 V rise} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p10 lab=NA}
C {lab_pin.sym} 280 0 0 0 {name=p11 lab=QBL}
C {lab_pin.sym} 320 30 0 1 {name=p12 lab=QL}
C {lab_pin.sym} 320 0 0 1 {name=p13 lab=VDD}
T {feedback pull-up, off in standby, 0.18 um trades leakage against the reset time} 360 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p14 lab=QL}
C {lab_pin.sym} 580 0 0 0 {name=p15 lab=OUTB}
C {lab_pin.sym} 620 30 0 1 {name=p16 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=p17 lab=VSS}
T {NOR pull-down, sets the node against the PMOS stack while keeping input load small} 660 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p18 lab=QL}
C {lab_pin.sym} 880 0 0 0 {name=p19 lab=QBL}
C {lab_pin.sym} 920 30 0 1 {name=p20 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=p21 lab=VSS}
T {matches M3} 960 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p22 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=p23 lab=OUT}
C {lab_pin.sym} 20 330 0 1 {name=p24 lab=NB}
C {lab_pin.sym} 20 300 0 1 {name=p25 lab=VDD}
T {matches M1} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M6 l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=p26 lab=NB}
C {lab_pin.sym} 280 300 0 0 {name=p27 lab=QL}
C {lab_pin.sym} 320 330 0 1 {name=p28 lab=QBL}
C {lab_pin.sym} 320 300 0 1 {name=p29 lab=VDD}
T {matches M2} 360 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=p30 lab=QBL}
C {lab_pin.sym} 580 300 0 0 {name=p31 lab=OUT}
C {lab_pin.sym} 620 330 0 1 {name=p32 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=p33 lab=VSS}
T {matches M3} 660 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=p34 lab=QBL}
C {lab_pin.sym} 880 300 0 0 {name=p35 lab=QL}
C {lab_pin.sym} 920 330 0 1 {name=p36 lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=p37 lab=VSS}
T {matches M3} 960 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M9 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p38 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=p39 lab=QBL}
C {lab_pin.sym} 20 630 0 1 {name=p40 lab=Q}
C {lab_pin.sym} 20 600 0 1 {name=p41 lab=VDD}
T {Q driver pull-up, 10 fF within 0.3 ns at ss, 0.9 V, -40 C; small gate so QBL rises quickly} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=p42 lab=Q}
C {lab_pin.sym} 280 600 0 0 {name=p43 lab=QBL}
C {lab_pin.sym} 320 630 0 1 {name=p44 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=p45 lab=VSS}
T {Q driver pull-down, about as strong as M9} 360 520 0 0 0.2 0.2 {}
