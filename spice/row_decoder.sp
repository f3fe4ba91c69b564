* Row decoder, two 2-to-4 predecoders and one wordline driver per row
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

* wordline drivers, row r = 4 * {A4,A3} + {A2,A1}
xdriver0 PA0 PB0 WLEN WL0 VDD VSS wordline_driver
xdriver1 PA1 PB0 WLEN WL1 VDD VSS wordline_driver
xdriver2 PA2 PB0 WLEN WL2 VDD VSS wordline_driver
xdriver3 PA3 PB0 WLEN WL3 VDD VSS wordline_driver
xdriver4 PA0 PB1 WLEN WL4 VDD VSS wordline_driver
xdriver5 PA1 PB1 WLEN WL5 VDD VSS wordline_driver
xdriver6 PA2 PB1 WLEN WL6 VDD VSS wordline_driver
xdriver7 PA3 PB1 WLEN WL7 VDD VSS wordline_driver
xdriver8 PA0 PB2 WLEN WL8 VDD VSS wordline_driver
xdriver9 PA1 PB2 WLEN WL9 VDD VSS wordline_driver
xdriver10 PA2 PB2 WLEN WL10 VDD VSS wordline_driver
xdriver11 PA3 PB2 WLEN WL11 VDD VSS wordline_driver
xdriver12 PA0 PB3 WLEN WL12 VDD VSS wordline_driver
xdriver13 PA1 PB3 WLEN WL13 VDD VSS wordline_driver
xdriver14 PA2 PB3 WLEN WL14 VDD VSS wordline_driver
xdriver15 PA3 PB3 WLEN WL15 VDD VSS wordline_driver

.ends row_decoder
