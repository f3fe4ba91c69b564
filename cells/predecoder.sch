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
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=M1 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=p9 lab=VDD}
C {lab_pin.sym} -420 0 0 0 {name=p10 lab=A0}
C {lab_pin.sym} -380 30 0 1 {name=p11 lab=A0_N}
C {lab_pin.sym} -380 0 0 1 {name=p12 lab=VDD}
T {drives two NOR inputs, long for leakage} -340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 120 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 90 0 1 {name=p13 lab=A0_N}
C {lab_pin.sym} -420 120 0 0 {name=p14 lab=A0}
C {lab_pin.sym} -380 150 0 1 {name=p15 lab=VSS}
C {lab_pin.sym} -380 120 0 1 {name=p16 lab=VSS}
T {drives two NOR inputs, minimum length} -340 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 0 {name=M3 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 1 {name=p17 lab=VDD}
C {lab_pin.sym} -420 300 0 0 {name=p18 lab=A1}
C {lab_pin.sym} -380 330 0 1 {name=p19 lab=A1_N}
C {lab_pin.sym} -380 300 0 1 {name=p20 lab=VDD}
T {drives two NOR inputs, long for leakage} -340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 420 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 390 0 1 {name=p21 lab=A1_N}
C {lab_pin.sym} -420 420 0 0 {name=p22 lab=A1}
C {lab_pin.sym} -380 450 0 1 {name=p23 lab=VSS}
C {lab_pin.sym} -380 420 0 1 {name=p24 lab=VSS}
T {drives two NOR inputs, minimum length} -340 400 0 0 0.2 0.2 {}
T {Y0 = NOR(A0, A1)} 0 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5 l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p25 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=p26 lab=A0}
C {lab_pin.sym} 20 30 0 1 {name=p27 lab=Y0_STACK}
C {lab_pin.sym} 20 0 0 1 {name=p28 lab=VDD}
T {series pull-up, 4x NMOS for the stack, long for leakage} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M6 l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p29 lab=Y0_STACK}
C {lab_pin.sym} -20 100 0 0 {name=p30 lab=A1}
C {lab_pin.sym} 20 130 0 1 {name=p31 lab=Y0}
C {lab_pin.sym} 20 100 0 1 {name=p32 lab=VDD}
T {series pull-up, 4x NMOS for the stack, long for leakage} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=p33 lab=Y0}
C {lab_pin.sym} -20 220 0 0 {name=p34 lab=A0}
C {lab_pin.sym} 20 250 0 1 {name=p35 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=p36 lab=VSS}
T {pull-down of four NAND3 gates and the line, minimum length} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=p37 lab=Y0}
C {lab_pin.sym} -20 320 0 0 {name=p38 lab=A1}
C {lab_pin.sym} 20 350 0 1 {name=p39 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=p40 lab=VSS}
T {pull-down of four NAND3 gates and the line, minimum length} 60 300 0 0 0.2 0.2 {}
T {Y1 = NOR(A0_N, A1)} 500 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M9 l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=p41 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=p42 lab=A0_N}
C {lab_pin.sym} 520 30 0 1 {name=p43 lab=Y1_STACK}
C {lab_pin.sym} 520 0 0 1 {name=p44 lab=VDD}
T {series pull-up, 4x NMOS for the stack, long for leakage} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=M10 l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=p45 lab=Y1_STACK}
C {lab_pin.sym} 480 100 0 0 {name=p46 lab=A1}
C {lab_pin.sym} 520 130 0 1 {name=p47 lab=Y1}
C {lab_pin.sym} 520 100 0 1 {name=p48 lab=VDD}
T {series pull-up, 4x NMOS for the stack, long for leakage} 560 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 220 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=p49 lab=Y1}
C {lab_pin.sym} 480 220 0 0 {name=p50 lab=A0_N}
C {lab_pin.sym} 520 250 0 1 {name=p51 lab=VSS}
C {lab_pin.sym} 520 220 0 1 {name=p52 lab=VSS}
T {pull-down of four NAND3 gates and the line, minimum length} 560 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 320 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=p53 lab=Y1}
C {lab_pin.sym} 480 320 0 0 {name=p54 lab=A1}
C {lab_pin.sym} 520 350 0 1 {name=p55 lab=VSS}
C {lab_pin.sym} 520 320 0 1 {name=p56 lab=VSS}
T {pull-down of four NAND3 gates and the line, minimum length} 560 300 0 0 0.2 0.2 {}
T {Y2 = NOR(A0, A1_N)} 1000 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M13 l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=p57 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=p58 lab=A0}
C {lab_pin.sym} 1020 30 0 1 {name=p59 lab=Y2_STACK}
C {lab_pin.sym} 1020 0 0 1 {name=p60 lab=VDD}
T {series pull-up, 4x NMOS for the stack, long for leakage} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M14 l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=p61 lab=Y2_STACK}
C {lab_pin.sym} 980 100 0 0 {name=p62 lab=A1_N}
C {lab_pin.sym} 1020 130 0 1 {name=p63 lab=Y2}
C {lab_pin.sym} 1020 100 0 1 {name=p64 lab=VDD}
T {series pull-up, 4x NMOS for the stack, long for leakage} 1060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=p65 lab=Y2}
C {lab_pin.sym} 980 220 0 0 {name=p66 lab=A0}
C {lab_pin.sym} 1020 250 0 1 {name=p67 lab=VSS}
C {lab_pin.sym} 1020 220 0 1 {name=p68 lab=VSS}
T {pull-down of four NAND3 gates and the line, minimum length} 1060 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=p69 lab=Y2}
C {lab_pin.sym} 980 320 0 0 {name=p70 lab=A1_N}
C {lab_pin.sym} 1020 350 0 1 {name=p71 lab=VSS}
C {lab_pin.sym} 1020 320 0 1 {name=p72 lab=VSS}
T {pull-down of four NAND3 gates and the line, minimum length} 1060 300 0 0 0.2 0.2 {}
T {Y3 = NOR(A0_N, A1_N)} 1500 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M17 l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p73 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=p74 lab=A0_N}
C {lab_pin.sym} 1520 30 0 1 {name=p75 lab=Y3_STACK}
C {lab_pin.sym} 1520 0 0 1 {name=p76 lab=VDD}
T {series pull-up, 4x NMOS for the stack, long for leakage} 1560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=M18 l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=p77 lab=Y3_STACK}
C {lab_pin.sym} 1480 100 0 0 {name=p78 lab=A1_N}
C {lab_pin.sym} 1520 130 0 1 {name=p79 lab=Y3}
C {lab_pin.sym} 1520 100 0 1 {name=p80 lab=VDD}
T {series pull-up, 4x NMOS for the stack, long for leakage} 1560 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=p81 lab=Y3}
C {lab_pin.sym} 1480 220 0 0 {name=p82 lab=A0_N}
C {lab_pin.sym} 1520 250 0 1 {name=p83 lab=VSS}
C {lab_pin.sym} 1520 220 0 1 {name=p84 lab=VSS}
T {pull-down of four NAND3 gates and the line, minimum length} 1560 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=p85 lab=Y3}
C {lab_pin.sym} 1480 320 0 0 {name=p86 lab=A1_N}
C {lab_pin.sym} 1520 350 0 1 {name=p87 lab=VSS}
C {lab_pin.sym} 1520 320 0 1 {name=p88 lab=VSS}
T {pull-down of four NAND3 gates and the line, minimum length} 1560 300 0 0 0.2 0.2 {}
