v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p5 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=p6 lab=PRE_N}
C {lab_pin.sym} 20 30 0 1 {name=p7 lab=BL}
C {lab_pin.sym} 20 0 0 1 {name=p8 lab=VDD}
T {restores 20 fF from 0 V in 1 ns at ss, 0.9 V, -40 C} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p9 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=p10 lab=PRE_N}
C {lab_pin.sym} 320 30 0 1 {name=p11 lab=BLB}
C {lab_pin.sym} 320 0 0 1 {name=p12 lab=VDD}
T {same as M1 so both bitlines rise alike} 360 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p13 lab=BL}
C {lab_pin.sym} 580 0 0 0 {name=p14 lab=PRE_N}
C {lab_pin.sym} 620 30 0 1 {name=p15 lab=BLB}
C {lab_pin.sym} 620 0 0 1 {name=p16 lab=VDD}
T {equaliser, half of M1, only closes the last few mV} 660 -80 0 0 0.2 0.2 {}
