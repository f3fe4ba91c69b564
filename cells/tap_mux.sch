v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M1 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=S0}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=S0_N}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDD}
T {select inverter, static, long PMOS} 260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l5 lab=S0_N}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=S0}
C {lab_pin.sym} 620 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l8 lab=VSS}
T {select inverter, minimum NMOS} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M3 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=S0_N}
C {lab_pin.sym} 1020 130 0 1 {name=l11 lab=S0_P}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=VDD}
T {select buffer, static, long PMOS} 1060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l13 lab=S0_P}
C {lab_pin.sym} 1380 100 0 0 {name=l14 lab=S0_N}
C {lab_pin.sym} 1420 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l16 lab=VSS}
T {select buffer, minimum NMOS} 1460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=M5 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1780 100 0 0 {name=l18 lab=S1}
C {lab_pin.sym} 1820 130 0 1 {name=l19 lab=S1_N}
C {lab_pin.sym} 1820 100 0 1 {name=l20 lab=VDD}
T {select inverter, static, long PMOS} 1860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l21 lab=S1_N}
C {lab_pin.sym} 2180 100 0 0 {name=l22 lab=S1}
C {lab_pin.sym} 2220 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2220 100 0 1 {name=l24 lab=VSS}
T {select inverter, minimum NMOS} 2260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 350 0 0 {name=M7 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 180 350 0 0 {name=l26 lab=S1_N}
C {lab_pin.sym} 220 380 0 1 {name=l27 lab=S1_P}
C {lab_pin.sym} 220 350 0 1 {name=l28 lab=VDD}
T {select buffer, static, long PMOS} 260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l29 lab=S1_P}
C {lab_pin.sym} 580 350 0 0 {name=l30 lab=S1_N}
C {lab_pin.sym} 620 380 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 350 0 1 {name=l32 lab=VSS}
T {select buffer, minimum NMOS} 660 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 350 0 0 {name=M9 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 980 350 0 0 {name=l34 lab=S2}
C {lab_pin.sym} 1020 380 0 1 {name=l35 lab=S2_N}
C {lab_pin.sym} 1020 350 0 1 {name=l36 lab=VDD}
T {select inverter, static, long PMOS} 1060 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 350 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 320 0 1 {name=l37 lab=S2_N}
C {lab_pin.sym} 1380 350 0 0 {name=l38 lab=S2}
C {lab_pin.sym} 1420 380 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 350 0 1 {name=l40 lab=VSS}
T {select inverter, minimum NMOS} 1460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 350 0 0 {name=M11 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 320 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1780 350 0 0 {name=l42 lab=S2_N}
C {lab_pin.sym} 1820 380 0 1 {name=l43 lab=S2_P}
C {lab_pin.sym} 1820 350 0 1 {name=l44 lab=VDD}
T {select buffer, static, long PMOS} 1860 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 350 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 320 0 1 {name=l45 lab=S2_P}
C {lab_pin.sym} 2180 350 0 0 {name=l46 lab=S2_N}
C {lab_pin.sym} 2220 380 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2220 350 0 1 {name=l48 lab=VSS}
T {select buffer, minimum NMOS} 2260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l49 lab=T0}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=S0_N}
C {lab_pin.sym} 220 630 0 1 {name=l51 lab=U0}
C {lab_pin.sym} 220 600 0 1 {name=l52 lab=VSS}
T {pass NMOS, carries the falling tap edge} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l53 lab=U0}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=S0_P}
C {lab_pin.sym} 620 630 0 1 {name=l55 lab=T0}
C {lab_pin.sym} 620 600 0 1 {name=l56 lab=VDD}
T {pass PMOS, only restores the high level} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l57 lab=T1}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=S0_P}
C {lab_pin.sym} 1020 630 0 1 {name=l59 lab=U0}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=VSS}
T {pass NMOS, carries the falling tap edge} 1060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l61 lab=U0}
C {lab_pin.sym} 1380 600 0 0 {name=l62 lab=S0_N}
C {lab_pin.sym} 1420 630 0 1 {name=l63 lab=T1}
C {lab_pin.sym} 1420 600 0 1 {name=l64 lab=VDD}
T {pass PMOS, only restores the high level} 1460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l65 lab=T2}
C {lab_pin.sym} 1780 600 0 0 {name=l66 lab=S0_N}
C {lab_pin.sym} 1820 630 0 1 {name=l67 lab=U1}
C {lab_pin.sym} 1820 600 0 1 {name=l68 lab=VSS}
T {pass NMOS, carries the falling tap edge} 1860 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l69 lab=U1}
C {lab_pin.sym} 2180 600 0 0 {name=l70 lab=S0_P}
C {lab_pin.sym} 2220 630 0 1 {name=l71 lab=T2}
C {lab_pin.sym} 2220 600 0 1 {name=l72 lab=VDD}
T {pass PMOS, only restores the high level} 2260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 850 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 820 0 1 {name=l73 lab=T3}
C {lab_pin.sym} 180 850 0 0 {name=l74 lab=S0_P}
C {lab_pin.sym} 220 880 0 1 {name=l75 lab=U1}
C {lab_pin.sym} 220 850 0 1 {name=l76 lab=VSS}
T {pass NMOS, carries the falling tap edge} 260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 850 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 820 0 1 {name=l77 lab=U1}
C {lab_pin.sym} 580 850 0 0 {name=l78 lab=S0_N}
C {lab_pin.sym} 620 880 0 1 {name=l79 lab=T3}
C {lab_pin.sym} 620 850 0 1 {name=l80 lab=VDD}
T {pass PMOS, only restores the high level} 660 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 850 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 820 0 1 {name=l81 lab=T4}
C {lab_pin.sym} 980 850 0 0 {name=l82 lab=S0_N}
C {lab_pin.sym} 1020 880 0 1 {name=l83 lab=U2}
C {lab_pin.sym} 1020 850 0 1 {name=l84 lab=VSS}
T {pass NMOS, carries the falling tap edge} 1060 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 850 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 820 0 1 {name=l85 lab=U2}
C {lab_pin.sym} 1380 850 0 0 {name=l86 lab=S0_P}
C {lab_pin.sym} 1420 880 0 1 {name=l87 lab=T4}
C {lab_pin.sym} 1420 850 0 1 {name=l88 lab=VDD}
T {pass PMOS, only restores the high level} 1460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 850 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 820 0 1 {name=l89 lab=T5}
C {lab_pin.sym} 1780 850 0 0 {name=l90 lab=S0_P}
C {lab_pin.sym} 1820 880 0 1 {name=l91 lab=U2}
C {lab_pin.sym} 1820 850 0 1 {name=l92 lab=VSS}
T {pass NMOS, carries the falling tap edge} 1860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 850 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 820 0 1 {name=l93 lab=U2}
C {lab_pin.sym} 2180 850 0 0 {name=l94 lab=S0_N}
C {lab_pin.sym} 2220 880 0 1 {name=l95 lab=T5}
C {lab_pin.sym} 2220 850 0 1 {name=l96 lab=VDD}
T {pass PMOS, only restores the high level} 2260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l97 lab=T6}
C {lab_pin.sym} 180 1100 0 0 {name=l98 lab=S0_N}
C {lab_pin.sym} 220 1130 0 1 {name=l99 lab=U3}
C {lab_pin.sym} 220 1100 0 1 {name=l100 lab=VSS}
T {pass NMOS, carries the falling tap edge} 260 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l101 lab=U3}
C {lab_pin.sym} 580 1100 0 0 {name=l102 lab=S0_P}
C {lab_pin.sym} 620 1130 0 1 {name=l103 lab=T6}
C {lab_pin.sym} 620 1100 0 1 {name=l104 lab=VDD}
T {pass PMOS, only restores the high level} 660 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l105 lab=T7}
C {lab_pin.sym} 980 1100 0 0 {name=l106 lab=S0_P}
C {lab_pin.sym} 1020 1130 0 1 {name=l107 lab=U3}
C {lab_pin.sym} 1020 1100 0 1 {name=l108 lab=VSS}
T {pass NMOS, carries the falling tap edge} 1060 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l109 lab=U3}
C {lab_pin.sym} 1380 1100 0 0 {name=l110 lab=S0_N}
C {lab_pin.sym} 1420 1130 0 1 {name=l111 lab=T7}
C {lab_pin.sym} 1420 1100 0 1 {name=l112 lab=VDD}
T {pass PMOS, only restores the high level} 1460 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l113 lab=U0}
C {lab_pin.sym} 1780 1100 0 0 {name=l114 lab=S1_N}
C {lab_pin.sym} 1820 1130 0 1 {name=l115 lab=V0}
C {lab_pin.sym} 1820 1100 0 1 {name=l116 lab=VSS}
T {pass NMOS, carries the falling tap edge} 1860 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1100 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 1 {name=l117 lab=V0}
C {lab_pin.sym} 2180 1100 0 0 {name=l118 lab=S1_P}
C {lab_pin.sym} 2220 1130 0 1 {name=l119 lab=U0}
C {lab_pin.sym} 2220 1100 0 1 {name=l120 lab=VDD}
T {pass PMOS, only restores the high level} 2260 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1350 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1320 0 1 {name=l121 lab=U1}
C {lab_pin.sym} 180 1350 0 0 {name=l122 lab=S1_P}
C {lab_pin.sym} 220 1380 0 1 {name=l123 lab=V0}
C {lab_pin.sym} 220 1350 0 1 {name=l124 lab=VSS}
T {pass NMOS, carries the falling tap edge} 260 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1350 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1320 0 1 {name=l125 lab=V0}
C {lab_pin.sym} 580 1350 0 0 {name=l126 lab=S1_N}
C {lab_pin.sym} 620 1380 0 1 {name=l127 lab=U1}
C {lab_pin.sym} 620 1350 0 1 {name=l128 lab=VDD}
T {pass PMOS, only restores the high level} 660 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1350 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1320 0 1 {name=l129 lab=U2}
C {lab_pin.sym} 980 1350 0 0 {name=l130 lab=S1_N}
C {lab_pin.sym} 1020 1380 0 1 {name=l131 lab=V1}
C {lab_pin.sym} 1020 1350 0 1 {name=l132 lab=VSS}
T {pass NMOS, carries the falling tap edge} 1060 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1350 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1320 0 1 {name=l133 lab=V1}
C {lab_pin.sym} 1380 1350 0 0 {name=l134 lab=S1_P}
C {lab_pin.sym} 1420 1380 0 1 {name=l135 lab=U2}
C {lab_pin.sym} 1420 1350 0 1 {name=l136 lab=VDD}
T {pass PMOS, only restores the high level} 1460 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1350 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1320 0 1 {name=l137 lab=U3}
C {lab_pin.sym} 1780 1350 0 0 {name=l138 lab=S1_P}
C {lab_pin.sym} 1820 1380 0 1 {name=l139 lab=V1}
C {lab_pin.sym} 1820 1350 0 1 {name=l140 lab=VSS}
T {pass NMOS, carries the falling tap edge} 1860 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1350 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1320 0 1 {name=l141 lab=V1}
C {lab_pin.sym} 2180 1350 0 0 {name=l142 lab=S1_N}
C {lab_pin.sym} 2220 1380 0 1 {name=l143 lab=U3}
C {lab_pin.sym} 2220 1350 0 1 {name=l144 lab=VDD}
T {pass PMOS, only restores the high level} 2260 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l145 lab=V0}
C {lab_pin.sym} 180 1600 0 0 {name=l146 lab=S2_N}
C {lab_pin.sym} 220 1630 0 1 {name=l147 lab=Y}
C {lab_pin.sym} 220 1600 0 1 {name=l148 lab=VSS}
T {pass NMOS, carries the falling tap edge} 260 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l149 lab=Y}
C {lab_pin.sym} 580 1600 0 0 {name=l150 lab=S2_P}
C {lab_pin.sym} 620 1630 0 1 {name=l151 lab=V0}
C {lab_pin.sym} 620 1600 0 1 {name=l152 lab=VDD}
T {pass PMOS, only restores the high level} 660 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l153 lab=V1}
C {lab_pin.sym} 980 1600 0 0 {name=l154 lab=S2_P}
C {lab_pin.sym} 1020 1630 0 1 {name=l155 lab=Y}
C {lab_pin.sym} 1020 1600 0 1 {name=l156 lab=VSS}
T {pass NMOS, carries the falling tap edge} 1060 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=M40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l157 lab=Y}
C {lab_pin.sym} 1380 1600 0 0 {name=l158 lab=S2_N}
C {lab_pin.sym} 1420 1630 0 1 {name=l159 lab=V1}
C {lab_pin.sym} 1420 1600 0 1 {name=l160 lab=VDD}
T {pass PMOS, only restores the high level} 1460 1580 0 0 0.2 0.2 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=T0}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=T1}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=T2}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=T3}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=T4}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=T5}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=T6}
C {ipin.sym} -200 -90 0 0 {name=p8 lab=T7}
C {ipin.sym} -200 -60 0 0 {name=p9 lab=S0}
C {ipin.sym} -200 -30 0 0 {name=p10 lab=S1}
C {ipin.sym} -200 0 0 0 {name=p11 lab=S2}
C {opin.sym} -200 30 0 0 {name=p12 lab=Y}
C {iopin.sym} -200 60 0 0 {name=p13 lab=VDD}
C {iopin.sym} -200 90 0 0 {name=p14 lab=VSS}
