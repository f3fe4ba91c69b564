v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=PA}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=PB}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=WLEN}
C {opin.sym} -300 -300 0 0 {name=p4 lab=WL}
C {iopin.sym} -400 -210 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p6 lab=VSS}
T {NAND3, WLEN arrives last so it sits at the output end of the stack} 0 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p7 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=PA}
C {lab_pin.sym} 20 30 0 1 {name=p9 lab=WL_N}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=VDD}
T {only holds WL_N high in unselected rows, minimum size} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p11 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=p12 lab=PB}
C {lab_pin.sym} 320 30 0 1 {name=p13 lab=WL_N}
C {lab_pin.sym} 320 0 0 1 {name=p14 lab=VDD}
T {only holds WL_N high in unselected rows, minimum size} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p15 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=p16 lab=WLEN}
C {lab_pin.sym} 620 30 0 1 {name=p17 lab=WL_N}
C {lab_pin.sym} 620 0 0 1 {name=p18 lab=VDD}
T {sets the wordline fall, no drain bias in standby so minimum length} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M4 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=p19 lab=WL_N}
C {lab_pin.sym} -20 150 0 0 {name=p20 lab=WLEN}
C {lab_pin.sym} 20 180 0 1 {name=p21 lab=STACK_UPPER}
C {lab_pin.sym} 20 150 0 1 {name=p22 lab=VSS}
T {stack of three, wide for the wordline rise, minimum length for leakage} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M5 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=p23 lab=STACK_UPPER}
C {lab_pin.sym} -20 250 0 0 {name=p24 lab=PB}
C {lab_pin.sym} 20 280 0 1 {name=p25 lab=STACK_LOWER}
C {lab_pin.sym} 20 250 0 1 {name=p26 lab=VSS}
T {stack of three, wide for the wordline rise, minimum length for leakage} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M6 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=p27 lab=STACK_LOWER}
C {lab_pin.sym} -20 350 0 0 {name=p28 lab=PA}
C {lab_pin.sym} 20 380 0 1 {name=p29 lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=p30 lab=VSS}
T {stack of three, wide for the wordline rise, minimum length for leakage} 60 330 0 0 0.2 0.2 {}
T {wordline inverter} 1000 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M7 l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=p31 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=p32 lab=WL_N}
C {lab_pin.sym} 1020 30 0 1 {name=p33 lab=WL}
C {lab_pin.sym} 1020 0 0 1 {name=p34 lab=VDD}
T {wordline rise into 16 access gates and 40 um of wire, long because it is off in standby} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=p35 lab=WL}
C {lab_pin.sym} 980 150 0 0 {name=p36 lab=WL_N}
C {lab_pin.sym} 1020 180 0 1 {name=p37 lab=VSS}
C {lab_pin.sym} 1020 150 0 1 {name=p38 lab=VSS}
T {wordline fall, on in standby} 1060 130 0 0 0.2 0.2 {}
