* column slice in the form of the extracted one, precharge, read gates and data-line precharge only
* column_slice
.subckt column_slice BL0 BLB0 BL1 BLB1 RSEL_N0 RSEL_N1 WSEL0 WSEL1 PRE_N SAE_N D WEN OUT OUTB VDD VSS
X0 BL0 PRE_N BLB0 VDD sg13_lv_pmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X1 dl VSS cap_cmim l=14.55u w=3.6u
X2 BL1 PRE_N VDD VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X4 BL1 RSEL_N1 dl VDD sg13_lv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X5 BL0 PRE_N VDD VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X6 BL0 RSEL_N0 dl VDD sg13_lv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X8 dlb PRE_N dl VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X12 VDD PRE_N dl VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X14 VDD PRE_N BLB1 VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X23 VDD PRE_N BLB0 VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X24 dlb PRE_N VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X30 BL1 PRE_N BLB1 VDD sg13_lv_pmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
Cw5 BL0 VDD 6.41328e-15
Cw27 BLB0 BLB1 6.55353e-15
Cw106 VDD VSS 6.0345e-15
* n-well junctions from layout/well_report.py, zero bias
cwell4 VDD VSS 15.86f
.ends column_slice
