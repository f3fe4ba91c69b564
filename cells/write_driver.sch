v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=WEN}
C {opin.sym} -100 -140 0 0 {name=p3 lab=WD}
C {opin.sym} -100 -110 0 0 {name=p4 lab=WDB}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p7 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=D}
C {lab_pin.sym} 20 30 0 1 {name=p9 lab=DB}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=VDD}
T {data inverter, drives two gates only; long for leakage} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p11 lab=DB}
C {lab_pin.sym} 280 0 0 0 {name=p12 lab=D}
C {lab_pin.sym} 320 30 0 1 {name=p13 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=p14 lab=VSS}
T {data inverter, minimum} 360 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p15 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=p16 lab=WEN}
C {lab_pin.sym} 20 330 0 1 {name=p17 lab=WD}
C {lab_pin.sym} 20 300 0 1 {name=p18 lab=VDD}
T {holds WD at VDD while idle so an open write gate never drags a bitline} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=p19 lab=VDD}
C {lab_pin.sym} 280 300 0 0 {name=p20 lab=DB}
C {lab_pin.sym} 320 330 0 1 {name=p21 lab=WD}
C {lab_pin.sym} 320 300 0 1 {name=p22 lab=VDD}
T {matches M3} 360 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=p23 lab=WD}
C {lab_pin.sym} 580 300 0 0 {name=p24 lab=DB}
C {lab_pin.sym} 620 330 0 1 {name=p25 lab=FOOT}
C {lab_pin.sym} 620 300 0 1 {name=p26 lab=VSS}
T {data pull-down; with the footer it overpowers the cell through the write gate in 0.5 ns at sf, 0.9 V, -40 C} 660 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=p27 lab=FOOT}
C {lab_pin.sym} 880 300 0 0 {name=p28 lab=WEN}
C {lab_pin.sym} 920 330 0 1 {name=p29 lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=p30 lab=VSS}
T {shared WEN footer, the one device off with full VDS in standby; carries one side at a time so same as M5} 960 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p31 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=p32 lab=WEN}
C {lab_pin.sym} 20 630 0 1 {name=p33 lab=WDB}
C {lab_pin.sym} 20 600 0 1 {name=p34 lab=VDD}
T {matches M3} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=p35 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=p36 lab=D}
C {lab_pin.sym} 320 630 0 1 {name=p37 lab=WDB}
C {lab_pin.sym} 320 600 0 1 {name=p38 lab=VDD}
T {matches M3} 360 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p39 lab=WDB}
C {lab_pin.sym} 580 600 0 0 {name=p40 lab=D}
C {lab_pin.sym} 620 630 0 1 {name=p41 lab=FOOT}
C {lab_pin.sym} 620 600 0 1 {name=p42 lab=VSS}
T {matches M5} 660 520 0 0 0.2 0.2 {}
