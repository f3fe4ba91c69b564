* A small macro for the grouping of the read energy by block: control, array, one column slice
* Never simulated, so each device keeps the size of the cell it stands for.
.subckt inverter A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xn Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends inverter

.subckt precharge BL BLB PRE_N VDD
XM1 BL PRE_N VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM2 BLB PRE_N VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM3 BLB PRE_N BL VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
.ends precharge

.subckt column_slice BL BLB PRE_N D OUT VDD VSS
xpre BL BLB PRE_N VDD precharge
* data-line precharge, on PRE_N and VDD but not on a bitline
xdl DL PRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xout D OUT VDD VSS inverter
cdl DL VSS 2f
.ends column_slice

.subckt control CLK PRE_N VDD VSS
xclock CLK CLOCK_N VDD VSS inverter
xpre CLOCK_N PRE_N VDD VSS inverter
.ends control

.subckt array BL BLB WL VDD VSS
xcell BL BLB WL VDD VSS bitcell
cbl BL VSS 5f
.ends array

.subckt bowlatch CLK D WL OUT VDD VSS
xcontrol CLK PRE_N VDD VSS control
xarray BL BLB WL VDD VSS array
xslice BL BLB PRE_N D OUT VDD VSS column_slice
cwire PRE_N VSS 8f
.ends bowlatch
