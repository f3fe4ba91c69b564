v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=A0}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=A1}
C {opin.sym} -300 -300 0 0 {name=p3 lab=Y0}
C {opin.sym} -300 -270 0 0 {name=p4 lab=Y1}
C {opin.sym} -300 -240 0 0 {name=p5 lab=Y2}
C {opin.sym} -300 -210 0 0 {name=p6 lab=Y3}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p8 lab=VSS}
T {address complements} -400 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=M1 l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -420 0 0 0 {name=l2 lab=A0}
C {lab_pin.sym} -380 30 0 1 {name=l3 lab=A0_N}
C {lab_pin.sym} -380 0 0 1 {name=l4 lab=VDD}
T {two NAND inputs, long for leakage} -340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 120 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 90 0 1 {name=l5 lab=A0_N}
C {lab_pin.sym} -420 120 0 0 {name=l6 lab=A0}
C {lab_pin.sym} -380 150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -380 120 0 1 {name=l8 lab=VSS}
T {two NAND inputs} -340 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 0 {name=M3 l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -420 300 0 0 {name=l10 lab=A1}
C {lab_pin.sym} -380 330 0 1 {name=l11 lab=A1_N}
C {lab_pin.sym} -380 300 0 1 {name=l12 lab=VDD}
T {two NAND inputs, long for leakage} -340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 420 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 390 0 1 {name=l13 lab=A1_N}
C {lab_pin.sym} -420 420 0 0 {name=l14 lab=A1}
C {lab_pin.sym} -380 450 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -380 420 0 1 {name=l16 lab=VSS}
T {two NAND inputs} -340 400 0 0 0.2 0.2 {}
T {Y0 = AND(A0_N, A1_N), a NAND2 into the line driver} 100 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M5 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l18 lab=A0_N}
C {lab_pin.sym} 120 30 0 1 {name=l19 lab=Y0_N}
C {lab_pin.sym} 120 0 0 1 {name=l20 lab=VDD}
T {releases the old line, long for leakage} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M6 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l22 lab=A1_N}
C {lab_pin.sym} 120 130 0 1 {name=l23 lab=Y0_N}
C {lab_pin.sym} 120 100 0 1 {name=l24 lab=VDD}
T {releases the old line, long for leakage} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l25 lab=Y0_N}
C {lab_pin.sym} 80 220 0 0 {name=l26 lab=A0_N}
C {lab_pin.sym} 120 250 0 1 {name=l27 lab=Y0_STACK}
C {lab_pin.sym} 120 220 0 1 {name=l28 lab=VSS}
T {stack of two, turns the driver on} 160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l29 lab=Y0_STACK}
C {lab_pin.sym} 80 320 0 0 {name=l30 lab=A1_N}
C {lab_pin.sym} 120 350 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 120 320 0 1 {name=l32 lab=VSS}
T {stack of two, turns the driver on} 160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M9 l=0.25u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=Y0_N}
C {lab_pin.sym} 420 30 0 1 {name=l35 lab=Y0}
C {lab_pin.sym} 420 0 0 1 {name=l36 lab=VDD}
T {raises the line ahead of WLEN: eight drivers, two group gates and 20 um, about 30 fF; off in three lines in standby, so long} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l37 lab=Y0}
C {lab_pin.sym} 380 120 0 0 {name=l38 lab=Y0_N}
C {lab_pin.sym} 420 150 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 120 0 1 {name=l40 lab=VSS}
T {drops the old line ahead of WLEN} 460 100 0 0 0.2 0.2 {}
T {Y1 = AND(A0, A1_N), a NAND2 into the line driver} 700 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M11 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l42 lab=A0}
C {lab_pin.sym} 720 30 0 1 {name=l43 lab=Y1_N}
C {lab_pin.sym} 720 0 0 1 {name=l44 lab=VDD}
T {releases the old line, long for leakage} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=M12 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l46 lab=A1_N}
C {lab_pin.sym} 720 130 0 1 {name=l47 lab=Y1_N}
C {lab_pin.sym} 720 100 0 1 {name=l48 lab=VDD}
T {releases the old line, long for leakage} 760 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l49 lab=Y1_N}
C {lab_pin.sym} 680 220 0 0 {name=l50 lab=A0}
C {lab_pin.sym} 720 250 0 1 {name=l51 lab=Y1_STACK}
C {lab_pin.sym} 720 220 0 1 {name=l52 lab=VSS}
T {stack of two, turns the driver on} 760 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l53 lab=Y1_STACK}
C {lab_pin.sym} 680 320 0 0 {name=l54 lab=A1_N}
C {lab_pin.sym} 720 350 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 720 320 0 1 {name=l56 lab=VSS}
T {stack of two, turns the driver on} 760 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M15 l=0.25u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l58 lab=Y1_N}
C {lab_pin.sym} 1020 30 0 1 {name=l59 lab=Y1}
C {lab_pin.sym} 1020 0 0 1 {name=l60 lab=VDD}
T {raises the line ahead of WLEN: eight drivers, two group gates and 20 um, about 30 fF; off in three lines in standby, so long} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=M16 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 90 0 1 {name=l61 lab=Y1}
C {lab_pin.sym} 980 120 0 0 {name=l62 lab=Y1_N}
C {lab_pin.sym} 1020 150 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 120 0 1 {name=l64 lab=VSS}
T {drops the old line ahead of WLEN} 1060 100 0 0 0.2 0.2 {}
T {Y2 = AND(A0_N, A1), a NAND2 into the line driver} 1300 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M17 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l66 lab=A0_N}
C {lab_pin.sym} 1320 30 0 1 {name=l67 lab=Y2_N}
C {lab_pin.sym} 1320 0 0 1 {name=l68 lab=VDD}
T {releases the old line, long for leakage} 1360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=M18 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1280 100 0 0 {name=l70 lab=A1}
C {lab_pin.sym} 1320 130 0 1 {name=l71 lab=Y2_N}
C {lab_pin.sym} 1320 100 0 1 {name=l72 lab=VDD}
T {releases the old line, long for leakage} 1360 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l73 lab=Y2_N}
C {lab_pin.sym} 1280 220 0 0 {name=l74 lab=A0_N}
C {lab_pin.sym} 1320 250 0 1 {name=l75 lab=Y2_STACK}
C {lab_pin.sym} 1320 220 0 1 {name=l76 lab=VSS}
T {stack of two, turns the driver on} 1360 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 320 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 1 {name=l77 lab=Y2_STACK}
C {lab_pin.sym} 1280 320 0 0 {name=l78 lab=A1}
C {lab_pin.sym} 1320 350 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1320 320 0 1 {name=l80 lab=VSS}
T {stack of two, turns the driver on} 1360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M21 l=0.25u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l82 lab=Y2_N}
C {lab_pin.sym} 1620 30 0 1 {name=l83 lab=Y2}
C {lab_pin.sym} 1620 0 0 1 {name=l84 lab=VDD}
T {raises the line ahead of WLEN: eight drivers, two group gates and 20 um, about 30 fF; off in three lines in standby, so long} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=M22 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 90 0 1 {name=l85 lab=Y2}
C {lab_pin.sym} 1580 120 0 0 {name=l86 lab=Y2_N}
C {lab_pin.sym} 1620 150 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1620 120 0 1 {name=l88 lab=VSS}
T {drops the old line ahead of WLEN} 1660 100 0 0 0.2 0.2 {}
T {Y3 = AND(A0, A1), a NAND2 into the line driver} 1900 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=M23 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1880 0 0 0 {name=l90 lab=A0}
C {lab_pin.sym} 1920 30 0 1 {name=l91 lab=Y3_N}
C {lab_pin.sym} 1920 0 0 1 {name=l92 lab=VDD}
T {releases the old line, long for leakage} 1960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=M24 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1880 100 0 0 {name=l94 lab=A1}
C {lab_pin.sym} 1920 130 0 1 {name=l95 lab=Y3_N}
C {lab_pin.sym} 1920 100 0 1 {name=l96 lab=VDD}
T {releases the old line, long for leakage} 1960 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 220 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 190 0 1 {name=l97 lab=Y3_N}
C {lab_pin.sym} 1880 220 0 0 {name=l98 lab=A0}
C {lab_pin.sym} 1920 250 0 1 {name=l99 lab=Y3_STACK}
C {lab_pin.sym} 1920 220 0 1 {name=l100 lab=VSS}
T {stack of two, turns the driver on} 1960 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 320 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 290 0 1 {name=l101 lab=Y3_STACK}
C {lab_pin.sym} 1880 320 0 0 {name=l102 lab=A1}
C {lab_pin.sym} 1920 350 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1920 320 0 1 {name=l104 lab=VSS}
T {stack of two, turns the driver on} 1960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M27 l=0.25u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l106 lab=Y3_N}
C {lab_pin.sym} 2220 30 0 1 {name=l107 lab=Y3}
C {lab_pin.sym} 2220 0 0 1 {name=l108 lab=VDD}
T {raises the line ahead of WLEN: eight drivers, two group gates and 20 um, about 30 fF; off in three lines in standby, so long} 2260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 120 0 0 {name=M28 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 90 0 1 {name=l109 lab=Y3}
C {lab_pin.sym} 2180 120 0 0 {name=l110 lab=Y3_N}
C {lab_pin.sym} 2220 150 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2220 120 0 1 {name=l112 lab=VSS}
T {drops the old line ahead of WLEN} 2260 100 0 0 0.2 0.2 {}
