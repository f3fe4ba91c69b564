* flat column slice in the form of the extracted one, amplifier and read gates only
.subckt column_slice BL0 BLB0 BL1 BLB1 RSEL_N0 RSEL_N1 WSEL0 WSEL1 PRE_N SAE_N D WEN OUT OUTB VDD VSS
X6 BL0 RSEL_N0 dl VDD sg13_lv_pmos w=1.5u l=0.13u pre_layout=0
X7 dlb OUT xsa_x2 dl sg13_lv_pmos w=1.5u l=0.13u pre_layout=0
X16 xsa_x1 OUTB dl dlb sg13_lv_pmos w=1.5u l=0.13u pre_layout=0
X25 OUTB OUT VSS VSS sg13_lv_nmos w=0.6u l=0.13u pre_layout=0
X27 OUTB SAE_N xsa_x2 dl sg13_lv_pmos w=1u l=0.2u pre_layout=0
X32 dlb RSEL_N0 BLB0 VDD sg13_lv_pmos w=1.5u l=0.13u pre_layout=0
X34 xsa_x1 SAE_N OUT dlb sg13_lv_pmos w=1u l=0.2u pre_layout=0
Cw89 RSEL_N0 dl 4.9468e-16
cwell0 dl VSS 4.123f
cwell2 dlb VSS 4.123f
cwell4 VDD VSS 15.86f
.ends column_slice
