* bowlatch, 32 words x 8 bits

.include array.sp
.include column_slice.sp
.include row_decoder.sp
.include sense_timer.sp
.include write_timer.sp
.include control.sp

.subckt bowlatch CLK CS WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 TRIM2 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS

* control and timers
xcontrol CLK CS WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 TRIM2 RESOLVED SAE WRITE_END PRE_N WLEN RSEL_N0 RSEL_N1 WSEL0 WSEL1 WEN SAE_N RA0 RA1 RA2 RA3 RA4 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 TQ0 TQ1 TQ2 WLEN_EARLY WSTART PULSE_DONE VDD VSS control
xsense WLEN_EARLY TQ0 TQ1 TQ2 SAE PULSE_DONE VDD VSS sense_timer
xdone OUT0 OUTB0 OUT1 OUTB1 OUT2 OUTB2 OUT3 OUTB3 OUT4 OUTB4 OUT5 OUTB5 OUT6 OUTB6 OUT7 OUTB7 RESOLVED VDD VSS sense_done
xwrite WSTART WRITE_END VDD VSS write_timer

* rows
xdecoder RA0 RA1 RA2 RA3 RA4 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31 VDD VSS row_decoder
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31 VDD VSS array

* column slices, bit i on columns 2i and 2i+1
xslice0 BL0 BLB0 BL1 BLB1 RSEL_N0 RSEL_N1 WSEL0 WSEL1 PRE_N SAE_N DQ0 WEN OUT0 OUTB0 VDD VSS column_slice
xslice1 BL2 BLB2 BL3 BLB3 RSEL_N0 RSEL_N1 WSEL0 WSEL1 PRE_N SAE_N DQ1 WEN OUT1 OUTB1 VDD VSS column_slice
xslice2 BL4 BLB4 BL5 BLB5 RSEL_N0 RSEL_N1 WSEL0 WSEL1 PRE_N SAE_N DQ2 WEN OUT2 OUTB2 VDD VSS column_slice
xslice3 BL6 BLB6 BL7 BLB7 RSEL_N0 RSEL_N1 WSEL0 WSEL1 PRE_N SAE_N DQ3 WEN OUT3 OUTB3 VDD VSS column_slice
xslice4 BL8 BLB8 BL9 BLB9 RSEL_N0 RSEL_N1 WSEL0 WSEL1 PRE_N SAE_N DQ4 WEN OUT4 OUTB4 VDD VSS column_slice
xslice5 BL10 BLB10 BL11 BLB11 RSEL_N0 RSEL_N1 WSEL0 WSEL1 PRE_N SAE_N DQ5 WEN OUT5 OUTB5 VDD VSS column_slice
xslice6 BL12 BLB12 BL13 BLB13 RSEL_N0 RSEL_N1 WSEL0 WSEL1 PRE_N SAE_N DQ6 WEN OUT6 OUTB6 VDD VSS column_slice
xslice7 BL14 BLB14 BL15 BLB15 RSEL_N0 RSEL_N1 WSEL0 WSEL1 PRE_N SAE_N DQ7 WEN OUT7 OUTB7 VDD VSS column_slice

* output latches
xlatch0 OUT0 OUTB0 Q0 VDD VSS output_latch
xlatch1 OUT1 OUTB1 Q1 VDD VSS output_latch
xlatch2 OUT2 OUTB2 Q2 VDD VSS output_latch
xlatch3 OUT3 OUTB3 Q3 VDD VSS output_latch
xlatch4 OUT4 OUTB4 Q4 VDD VSS output_latch
xlatch5 OUT5 OUTB5 Q5 VDD VSS output_latch
xlatch6 OUT6 OUTB6 Q6 VDD VSS output_latch
xlatch7 OUT7 OUTB7 Q7 VDD VSS output_latch

* control lines across the eight slices
* Each runs the macro's width, 16 columns of about 2.5 um, at about 0.2 fF/um of Metal2.
cwire_pre_n PRE_N VSS 8f
cwire_rsel_n0 RSEL_N0 VSS 8f
cwire_rsel_n1 RSEL_N1 VSS 8f
cwire_wsel0 WSEL0 VSS 8f
cwire_wsel1 WSEL1 VSS 8f
cwire_wen WEN VSS 8f
cwire_sae_n SAE_N VSS 8f

.ends bowlatch
