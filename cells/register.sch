v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M1 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=CLK_N}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDD}
T {local clock, long PMOS for leakage} 260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l5 lab=CLK_N}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 620 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l8 lab=VSS}
T {local clock, minimum NMOS} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M3 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=CLK_N}
C {lab_pin.sym} 1020 130 0 1 {name=l11 lab=CLK_P}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=VDD}
T {local clock, long PMOS for leakage} 1060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l13 lab=CLK_P}
C {lab_pin.sym} 1380 100 0 0 {name=l14 lab=CLK_N}
C {lab_pin.sym} 1420 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l16 lab=VSS}
T {local clock, minimum NMOS} 1460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=M5 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l17 lab=MASTER}
C {lab_pin.sym} 1780 100 0 0 {name=l18 lab=CLK_P}
C {lab_pin.sym} 1820 130 0 1 {name=l19 lab=D}
C {lab_pin.sym} 1820 100 0 1 {name=l20 lab=VDD}
T {master pass, open while CLK low} 1860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l21 lab=D}
C {lab_pin.sym} 2180 100 0 0 {name=l22 lab=CLK_N}
C {lab_pin.sym} 2220 130 0 1 {name=l23 lab=MASTER}
C {lab_pin.sym} 2220 100 0 1 {name=l24 lab=VSS}
T {master pass, minimum NMOS} 2260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 350 0 0 {name=M7 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 180 350 0 0 {name=l26 lab=MASTER}
C {lab_pin.sym} 220 380 0 1 {name=l27 lab=MASTER_N}
C {lab_pin.sym} 220 350 0 1 {name=l28 lab=VDD}
T {master inverter, long PMOS} 260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l29 lab=MASTER_N}
C {lab_pin.sym} 580 350 0 0 {name=l30 lab=MASTER}
C {lab_pin.sym} 620 380 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 350 0 1 {name=l32 lab=VSS}
T {master inverter, minimum NMOS} 660 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 350 0 0 {name=M9 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 980 350 0 0 {name=l34 lab=MASTER_N}
C {lab_pin.sym} 1020 380 0 1 {name=l35 lab=MASTER_KP}
C {lab_pin.sym} 1020 350 0 1 {name=l36 lab=VDD}
T {master keeper, weak, never fights the pass} 1060 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 350 0 0 {name=M10 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 320 0 1 {name=l37 lab=MASTER_KP}
C {lab_pin.sym} 1380 350 0 0 {name=l38 lab=CLK_N}
C {lab_pin.sym} 1420 380 0 1 {name=l39 lab=MASTER}
C {lab_pin.sym} 1420 350 0 1 {name=l40 lab=VDD}
T {master keeper clock, on while CLK high} 1460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 350 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 320 0 1 {name=l41 lab=MASTER}
C {lab_pin.sym} 1780 350 0 0 {name=l42 lab=CLK_P}
C {lab_pin.sym} 1820 380 0 1 {name=l43 lab=MASTER_KN}
C {lab_pin.sym} 1820 350 0 1 {name=l44 lab=VSS}
T {master keeper clock, minimum NMOS} 1860 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 350 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 320 0 1 {name=l45 lab=MASTER_KN}
C {lab_pin.sym} 2180 350 0 0 {name=l46 lab=MASTER_N}
C {lab_pin.sym} 2220 380 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2220 350 0 1 {name=l48 lab=VSS}
T {master keeper, minimum NMOS} 2260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M13 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l49 lab=SLAVE}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=CLK_N}
C {lab_pin.sym} 220 630 0 1 {name=l51 lab=MASTER_N}
C {lab_pin.sym} 220 600 0 1 {name=l52 lab=VDD}
T {slave pass, open while CLK high} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l53 lab=MASTER_N}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=CLK_P}
C {lab_pin.sym} 620 630 0 1 {name=l55 lab=SLAVE}
C {lab_pin.sym} 620 600 0 1 {name=l56 lab=VSS}
T {slave pass, minimum NMOS} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M15 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=SLAVE}
C {lab_pin.sym} 1020 630 0 1 {name=l59 lab=SLAVE_N}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=VDD}
T {slave inverter, long PMOS} 1060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l61 lab=SLAVE_N}
C {lab_pin.sym} 1380 600 0 0 {name=l62 lab=SLAVE}
C {lab_pin.sym} 1420 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 600 0 1 {name=l64 lab=VSS}
T {slave inverter, minimum NMOS} 1460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M17 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1780 600 0 0 {name=l66 lab=SLAVE_N}
C {lab_pin.sym} 1820 630 0 1 {name=l67 lab=SLAVE_KP}
C {lab_pin.sym} 1820 600 0 1 {name=l68 lab=VDD}
T {slave keeper, weak} 1860 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=M18 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l69 lab=SLAVE_KP}
C {lab_pin.sym} 2180 600 0 0 {name=l70 lab=CLK_P}
C {lab_pin.sym} 2220 630 0 1 {name=l71 lab=SLAVE}
C {lab_pin.sym} 2220 600 0 1 {name=l72 lab=VDD}
T {slave keeper clock, on while CLK low} 2260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 850 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 820 0 1 {name=l73 lab=SLAVE}
C {lab_pin.sym} 180 850 0 0 {name=l74 lab=CLK_N}
C {lab_pin.sym} 220 880 0 1 {name=l75 lab=SLAVE_KN}
C {lab_pin.sym} 220 850 0 1 {name=l76 lab=VSS}
T {slave keeper clock, minimum NMOS} 260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 850 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 820 0 1 {name=l77 lab=SLAVE_KN}
C {lab_pin.sym} 580 850 0 0 {name=l78 lab=SLAVE_N}
C {lab_pin.sym} 620 880 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 620 850 0 1 {name=l80 lab=VSS}
T {slave keeper, minimum NMOS} 660 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 850 0 0 {name=M21 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 820 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 980 850 0 0 {name=l82 lab=SLAVE}
C {lab_pin.sym} 1020 880 0 1 {name=l83 lab=Q}
C {lab_pin.sym} 1020 850 0 1 {name=l84 lab=VDD}
T {output, 2x for about 20 fF of decoder input} 1060 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 850 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 820 0 1 {name=l85 lab=Q}
C {lab_pin.sym} 1380 850 0 0 {name=l86 lab=SLAVE}
C {lab_pin.sym} 1420 880 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1420 850 0 1 {name=l88 lab=VSS}
T {output, minimum NMOS for leakage} 1460 830 0 0 0.2 0.2 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=CLK}
C {opin.sym} -200 -240 0 0 {name=p3 lab=Q}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VSS}
