v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDD}
T {smallest pull-up, its gate is the previous stage's load} 260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 620 130 0 1 {name=l7 lab=MID}
C {lab_pin.sym} 620 100 0 1 {name=l8 lab=VSS}
T {copy of the cell access device} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l9 lab=MID}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 1020 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=VSS}
T {copy of the cell pull-down, gate at VDD} 1060 80 0 0 0.2 0.2 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VSS}
