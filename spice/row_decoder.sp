* Row decoder, two 2-to-4 predecoders, a column select, a WLEN gate for each column of each group of
* four rows, and one wordline driver for each column of the mux in each row

* WLEN for one column of one group, so that only the selected four drivers' gates switch
.subckt row_group WLEN PB SEL WLEN_GROUP VDD VSS
* Half the former NAND2's pull-ups for an inverter of half the size, and a stack of three at
* 1.2 um, so the row's wordline keeps its place behind the replica's.
xnand_pa GROUP_N WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xnand_pb GROUP_N PB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xnand_ps GROUP_N SEL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xnand_na GROUP_N WLEN UPPER VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
xnand_nb UPPER PB LOWER VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
xnand_ns LOWER SEL VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
* Four drivers' 1.25 um pairs and 5 um of track, about 25 fF. The PMOS is off in standby, so it is long.
xdrive_p WLEN_GROUP GROUP_N VDD VDD sg13_lv_pmos w=1.5u l=0.25u ng=1 m=1
xdrive_n WLEN_GROUP GROUP_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
cwire WLEN_GROUP VSS 1.25f
.ends row_group

* SEL0 high for column 0 and SEL1 for column 1
.subckt column_select A0 SEL0 SEL1 VDD VSS
xinvert_p A0_N A0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
xinvert_n A0_N A0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* four group gates and the track, about 10 fF each; long PMOS, since one is off in standby
xsel0_p SEL0 A0 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
xsel0_n SEL0 A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xsel1_p SEL1 A0_N VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
xsel1_n SEL1 A0_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends column_select

.subckt row_decoder A0 A1 A2 A3 A4 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31 VDD VSS

* predecoders, PA from A2 A1 and PB from A4 A3
xpredecode_low A1 A2 PA0 PA1 PA2 PA3 VDD VSS predecoder
xpredecode_high A3 A4 PB0 PB1 PB2 PB3 VDD VSS predecoder
xselect A0 SEL0 SEL1 VDD VSS column_select

* predecoded lines and WLEN, 20 um of Metal2 along the driver column at 0.25 fF/um
cpa0 PA0 VSS 5f
cpa1 PA1 VSS 5f
cpa2 PA2 VSS 5f
cpa3 PA3 VSS 5f
cpb0 PB0 VSS 5f
cpb1 PB1 VSS 5f
cpb2 PB2 VSS 5f
cpb3 PB3 VSS 5f
csel0 SEL0 VSS 5f
csel1 SEL1 VSS 5f
cwlen WLEN VSS 5f

* group gates, one per PB line and column
xgroup0_0 WLEN PB0 SEL0 WLEN0_0 VDD VSS row_group
xgroup0_1 WLEN PB0 SEL1 WLEN0_1 VDD VSS row_group
xgroup1_0 WLEN PB1 SEL0 WLEN1_0 VDD VSS row_group
xgroup1_1 WLEN PB1 SEL1 WLEN1_1 VDD VSS row_group
xgroup2_0 WLEN PB2 SEL0 WLEN2_0 VDD VSS row_group
xgroup2_1 WLEN PB2 SEL1 WLEN2_1 VDD VSS row_group
xgroup3_0 WLEN PB3 SEL0 WLEN3_0 VDD VSS row_group
xgroup3_1 WLEN PB3 SEL1 WLEN3_1 VDD VSS row_group

* wordline drivers, wordline 2r + A0 for row r = 4 * {A4,A3} + {A2,A1}, so the wordline's number is the address
xdriver0 PA0 PB0 WLEN0_0 WL0 VDD VSS wordline_driver
xdriver1 PA0 PB0 WLEN0_1 WL1 VDD VSS wordline_driver
xdriver2 PA1 PB0 WLEN0_0 WL2 VDD VSS wordline_driver
xdriver3 PA1 PB0 WLEN0_1 WL3 VDD VSS wordline_driver
xdriver4 PA2 PB0 WLEN0_0 WL4 VDD VSS wordline_driver
xdriver5 PA2 PB0 WLEN0_1 WL5 VDD VSS wordline_driver
xdriver6 PA3 PB0 WLEN0_0 WL6 VDD VSS wordline_driver
xdriver7 PA3 PB0 WLEN0_1 WL7 VDD VSS wordline_driver
xdriver8 PA0 PB1 WLEN1_0 WL8 VDD VSS wordline_driver
xdriver9 PA0 PB1 WLEN1_1 WL9 VDD VSS wordline_driver
xdriver10 PA1 PB1 WLEN1_0 WL10 VDD VSS wordline_driver
xdriver11 PA1 PB1 WLEN1_1 WL11 VDD VSS wordline_driver
xdriver12 PA2 PB1 WLEN1_0 WL12 VDD VSS wordline_driver
xdriver13 PA2 PB1 WLEN1_1 WL13 VDD VSS wordline_driver
xdriver14 PA3 PB1 WLEN1_0 WL14 VDD VSS wordline_driver
xdriver15 PA3 PB1 WLEN1_1 WL15 VDD VSS wordline_driver
xdriver16 PA0 PB2 WLEN2_0 WL16 VDD VSS wordline_driver
xdriver17 PA0 PB2 WLEN2_1 WL17 VDD VSS wordline_driver
xdriver18 PA1 PB2 WLEN2_0 WL18 VDD VSS wordline_driver
xdriver19 PA1 PB2 WLEN2_1 WL19 VDD VSS wordline_driver
xdriver20 PA2 PB2 WLEN2_0 WL20 VDD VSS wordline_driver
xdriver21 PA2 PB2 WLEN2_1 WL21 VDD VSS wordline_driver
xdriver22 PA3 PB2 WLEN2_0 WL22 VDD VSS wordline_driver
xdriver23 PA3 PB2 WLEN2_1 WL23 VDD VSS wordline_driver
xdriver24 PA0 PB3 WLEN3_0 WL24 VDD VSS wordline_driver
xdriver25 PA0 PB3 WLEN3_1 WL25 VDD VSS wordline_driver
xdriver26 PA1 PB3 WLEN3_0 WL26 VDD VSS wordline_driver
xdriver27 PA1 PB3 WLEN3_1 WL27 VDD VSS wordline_driver
xdriver28 PA2 PB3 WLEN3_0 WL28 VDD VSS wordline_driver
xdriver29 PA2 PB3 WLEN3_1 WL29 VDD VSS wordline_driver
xdriver30 PA3 PB3 WLEN3_0 WL30 VDD VSS wordline_driver
xdriver31 PA3 PB3 WLEN3_1 WL31 VDD VSS wordline_driver

.ends row_decoder
