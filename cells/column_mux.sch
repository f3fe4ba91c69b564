v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=BL0}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=BLB0}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=BL1}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=BLB1}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=DL}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=DLB}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=WD}
C {iopin.sym} -200 -190 0 0 {name=p8 lab=WDB}
C {ipin.sym} -200 -160 0 0 {name=p9 lab=RSEL_N0}
C {ipin.sym} -200 -130 0 0 {name=p10 lab=RSEL_N1}
C {ipin.sym} -200 -100 0 0 {name=p11 lab=WSEL0}
C {ipin.sym} -200 -70 0 0 {name=p12 lab=WSEL1}
C {ipin.sym} -200 -40 0 0 {name=p13 lab=PRE_N}
C {iopin.sym} -200 -10 0 0 {name=p14 lab=VDD}
C {iopin.sym} -200 20 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p16 lab=BL0}
C {lab_pin.sym} -20 0 0 0 {name=p17 lab=RSEL_N0}
C {lab_pin.sym} 20 30 0 1 {name=p18 lab=DL}
C {lab_pin.sym} 20 0 0 1 {name=p19 lab=VDD}
T {read gate, PMOS because both sides sit near VDD; wide so DL trails BL by little} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p20 lab=BLB0}
C {lab_pin.sym} 280 0 0 0 {name=p21 lab=RSEL_N0}
C {lab_pin.sym} 320 30 0 1 {name=p22 lab=DLB}
C {lab_pin.sym} 320 0 0 1 {name=p23 lab=VDD}
T {matches M1} 360 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p24 lab=BL1}
C {lab_pin.sym} 580 0 0 0 {name=p25 lab=RSEL_N1}
C {lab_pin.sym} 620 30 0 1 {name=p26 lab=DL}
C {lab_pin.sym} 620 0 0 1 {name=p27 lab=VDD}
T {matches M1} 660 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p28 lab=BLB1}
C {lab_pin.sym} 880 0 0 0 {name=p29 lab=RSEL_N1}
C {lab_pin.sym} 920 30 0 1 {name=p30 lab=DLB}
C {lab_pin.sym} 920 0 0 1 {name=p31 lab=VDD}
T {matches M1} 960 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p32 lab=BL0}
C {lab_pin.sym} -20 300 0 0 {name=p33 lab=WSEL0}
C {lab_pin.sym} 20 330 0 1 {name=p34 lab=WD}
C {lab_pin.sym} 20 300 0 1 {name=p35 lab=VSS}
T {write gate, NMOS passes the low side; off in standby so minimum length} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=p36 lab=BLB0}
C {lab_pin.sym} 280 300 0 0 {name=p37 lab=WSEL0}
C {lab_pin.sym} 320 330 0 1 {name=p38 lab=WDB}
C {lab_pin.sym} 320 300 0 1 {name=p39 lab=VSS}
T {matches M5} 360 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=p40 lab=BL1}
C {lab_pin.sym} 580 300 0 0 {name=p41 lab=WSEL1}
C {lab_pin.sym} 620 330 0 1 {name=p42 lab=WD}
C {lab_pin.sym} 620 300 0 1 {name=p43 lab=VSS}
T {matches M5} 660 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=p44 lab=BLB1}
C {lab_pin.sym} 880 300 0 0 {name=p45 lab=WSEL1}
C {lab_pin.sym} 920 330 0 1 {name=p46 lab=WDB}
C {lab_pin.sym} 920 300 0 1 {name=p47 lab=VSS}
T {matches M5} 960 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p48 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=p49 lab=PRE_N}
C {lab_pin.sym} 20 630 0 1 {name=p50 lab=DL}
C {lab_pin.sym} 20 600 0 1 {name=p51 lab=VDD}
T {data-line precharge, restores 80 fF after a read within 1 ns at ss} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=p52 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=p53 lab=PRE_N}
C {lab_pin.sym} 320 630 0 1 {name=p54 lab=DLB}
C {lab_pin.sym} 320 600 0 1 {name=p55 lab=VDD}
T {matches M9} 360 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p56 lab=DL}
C {lab_pin.sym} 580 600 0 0 {name=p57 lab=PRE_N}
C {lab_pin.sym} 620 630 0 1 {name=p58 lab=DLB}
C {lab_pin.sym} 620 600 0 1 {name=p59 lab=VDD}
T {equaliser, half of M9} 660 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C1 model=cap_cmim w=3.6e-6 l=14.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=p60 lab=DL}
C {lab_pin.sym} 0 930 0 1 {name=p61 lab=VSS}
T {80 fF sets the split slope so that one sense-timer stage gives about 19 mV} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=C2 model=cap_cmim w=3.6e-6 l=14.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 1 {name=p62 lab=DLB}
C {lab_pin.sym} 300 930 0 1 {name=p63 lab=VSS}
T {matches C1} 360 820 0 0 0.2 0.2 {}
