v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=DL}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=DLB}
C {opin.sym} -100 -140 0 0 {name=p3 lab=OUT}
C {opin.sym} -100 -110 0 0 {name=p4 lab=OUTB}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=SAE_N}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=VSS}
T {body-biased pre-discharge latch of Body Biased Sense Amplifier with Auto-Offset Mitigation for Low-Voltage SRAMs, Section II, Fig. 2b} -200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p7 lab=DL}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=OUTB}
C {lab_pin.sym} 20 30 0 1 {name=p9 lab=X1}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=DLB}
T {sensing pair, 0.2 um2 for the offset target, short for drive at 0.9 V; 1.5 um keeps its well small on DLB} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=P2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p11 lab=DLB}
C {lab_pin.sym} 280 0 0 0 {name=p12 lab=OUT}
C {lab_pin.sym} 320 30 0 1 {name=p13 lab=X2}
C {lab_pin.sym} 320 0 0 1 {name=p14 lab=DL}
T {matches P1} 360 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=P3 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p15 lab=X1}
C {lab_pin.sym} -20 300 0 0 {name=p16 lab=SAE_N}
C {lab_pin.sym} 20 330 0 1 {name=p17 lab=OUT}
C {lab_pin.sym} 20 300 0 1 {name=p18 lab=DLB}
T {switch pair, 0.2 um2; 0.2 um because it holds off VDD in standby (1 nA at ff, 85 C)} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=P4 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=p19 lab=X2}
C {lab_pin.sym} 280 300 0 0 {name=p20 lab=SAE_N}
C {lab_pin.sym} 320 330 0 1 {name=p21 lab=OUTB}
C {lab_pin.sym} 320 300 0 1 {name=p22 lab=DL}
T {matches P3} 360 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=N1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p23 lab=OUT}
C {lab_pin.sym} -20 600 0 0 {name=p24 lab=OUTB}
C {lab_pin.sym} 20 630 0 1 {name=p25 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=p26 lab=VSS}
T {latch NMOS, minimum length since off in standby; 0.6 um keeps OUT light, its offset share stays below that of P1 and P3} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=p27 lab=OUTB}
C {lab_pin.sym} 280 600 0 0 {name=p28 lab=OUT}
C {lab_pin.sym} 320 630 0 1 {name=p29 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=p30 lab=VSS}
T {matches N1} 360 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=N3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p31 lab=OUT}
C {lab_pin.sym} 580 600 0 0 {name=p32 lab=SAE_N}
C {lab_pin.sym} 620 630 0 1 {name=p33 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=p34 lab=VSS}
T {pre-discharge, small because it only clears a few fF between accesses} 660 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=N4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=p35 lab=OUTB}
C {lab_pin.sym} 880 600 0 0 {name=p36 lab=SAE_N}
C {lab_pin.sym} 920 630 0 1 {name=p37 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=p38 lab=VSS}
T {matches N3} 960 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=N5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=p39 lab=OUT}
C {lab_pin.sym} 1180 600 0 0 {name=p40 lab=SAE_N}
C {lab_pin.sym} 1220 630 0 1 {name=p41 lab=OUTB}
C {lab_pin.sym} 1220 600 0 1 {name=p42 lab=VSS}
T {equaliser, minimum width to keep the charge it injects small} 1260 520 0 0 0.2 0.2 {}
