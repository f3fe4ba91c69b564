* Write timer, tracking stages independent of TRIM

.subckt write_timer START WRITE_END VDD VSS

* Two bare stages. With the control's fixed WRITE_END to wordline path they give about
* 1 ns of wordline at sf, 0.9 V, -40 C, where a write flips the cell in a few hundred ps.
xstage1 START WRITE1 VDD VSS delay_stage
xstage2 WRITE1 WRITE2 VDD VSS delay_stage

* output buffer
xm1 WRITE_END_N WRITE2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xm2 WRITE_END_N WRITE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xm3 WRITE_END WRITE_END_N VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
xm4 WRITE_END WRITE_END_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.ends write_timer
