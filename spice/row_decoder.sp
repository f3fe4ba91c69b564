* Row decoder, two 2-to-4 predecoders, a WLEN gate for each group of four rows and one wordline driver per row

* WLEN for one group, so that only the selected group's driver gates switch
.subckt row_group WLEN PB WLEN_GROUP VDD VSS
* 1 um NAND, so the inverter's 3 um pull-up switches within about a stage of WLEN
xnand_pa GROUP_N WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnand_pb GROUP_N PB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnand_na GROUP_N WLEN STACK VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xnand_nb STACK PB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* Four drivers' 2.5 um pairs and 5 um of track, about 50 fF. The PMOS is off in standby, so it is long.
xdrive_p WLEN_GROUP GROUP_N VDD VDD sg13_lv_pmos w=3u l=0.25u ng=1 m=1
xdrive_n WLEN_GROUP GROUP_N VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
cwire WLEN_GROUP VSS 1.25f
.ends row_group

.subckt row_decoder A1 A2 A3 A4 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* predecoders, PA from A2 A1 and PB from A4 A3
xpredecode_low A1 A2 PA0 PA1 PA2 PA3 VDD VSS predecoder
xpredecode_high A3 A4 PB0 PB1 PB2 PB3 VDD VSS predecoder

* predecoded lines and WLEN, 20 um of Metal2 along the driver column at 0.25 fF/um
cpa0 PA0 VSS 5f
cpa1 PA1 VSS 5f
cpa2 PA2 VSS 5f
cpa3 PA3 VSS 5f
cpb0 PB0 VSS 5f
cpb1 PB1 VSS 5f
cpb2 PB2 VSS 5f
cpb3 PB3 VSS 5f
cwlen WLEN VSS 5f

* group gates, one per PB line
xgroup0 WLEN PB0 WLEN0 VDD VSS row_group
xgroup1 WLEN PB1 WLEN1 VDD VSS row_group
xgroup2 WLEN PB2 WLEN2 VDD VSS row_group
xgroup3 WLEN PB3 WLEN3 VDD VSS row_group

* wordline drivers, row r = 4 * {A4,A3} + {A2,A1}
xdriver0 PA0 PB0 WLEN0 WL0 VDD VSS wordline_driver
xdriver1 PA1 PB0 WLEN0 WL1 VDD VSS wordline_driver
xdriver2 PA2 PB0 WLEN0 WL2 VDD VSS wordline_driver
xdriver3 PA3 PB0 WLEN0 WL3 VDD VSS wordline_driver
xdriver4 PA0 PB1 WLEN1 WL4 VDD VSS wordline_driver
xdriver5 PA1 PB1 WLEN1 WL5 VDD VSS wordline_driver
xdriver6 PA2 PB1 WLEN1 WL6 VDD VSS wordline_driver
xdriver7 PA3 PB1 WLEN1 WL7 VDD VSS wordline_driver
xdriver8 PA0 PB2 WLEN2 WL8 VDD VSS wordline_driver
xdriver9 PA1 PB2 WLEN2 WL9 VDD VSS wordline_driver
xdriver10 PA2 PB2 WLEN2 WL10 VDD VSS wordline_driver
xdriver11 PA3 PB2 WLEN2 WL11 VDD VSS wordline_driver
xdriver12 PA0 PB3 WLEN3 WL12 VDD VSS wordline_driver
xdriver13 PA1 PB3 WLEN3 WL13 VDD VSS wordline_driver
xdriver14 PA2 PB3 WLEN3 WL14 VDD VSS wordline_driver
xdriver15 PA3 PB3 WLEN3 WL15 VDD VSS wordline_driver

.ends row_decoder
