* column slice, one bit of the word
.subckt column_slice BL0 BLB0 BL1 BLB1 RSEL_N0 RSEL_N1 WSEL0 WSEL1 PRE_N SAE_N D WEN OUT OUTB VDD VSS

xpre0 BL0 BLB0 PRE_N VDD precharge
xpre1 BL1 BLB1 PRE_N VDD precharge

xmux BL0 BLB0 BL1 BLB1 DL DLB WD WDB RSEL_N0 RSEL_N1 WSEL0 WSEL1 PRE_N VDD VSS column_mux

xsa DL DLB OUT OUTB SAE_N VSS sense_amp

xdrv D WEN WD WDB VDD VSS write_driver

* data lines, mux to amplifier, about 15 um of Metal2 at 0.15 fF/um
cdl DL VSS 2.2f
cdlb DLB VSS 2.2f

* n-well to substrate of the two amplifier wells on each data line (P2/P4 on DL, P1/P3 on DLB),
* about 3.5 fF each at zero bias; the PMOS model carries no well junction
cwell_dl DL VSS 7f
cwell_dlb DLB VSS 7f

* write lines, driver to mux, about 10 um of Metal2 at 0.15 fF/um
cwd WD VSS 1.5f
cwdb WDB VSS 1.5f

.ends column_slice
