* Sense timer, a replica wordline followed by tracking stages and eight taps selected by TRIM

.subckt sense_timer WLEN TRIM0 TRIM1 TRIM2 SAE VDD VSS

* replica wordline, a selected driver and the load of one row
xreplica VDD VDD WLEN REPLICA_WL VDD VSS wordline_driver
* 32 access gates and 40 um of Metal1 at 0.2 fF/um
xm1 VSS REPLICA_WL VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=32 m=1
xc1 REPLICA_WL VSS cap_cmim w=2.3u l=2.3u m=1

* Tracking chain. It starts when the replica is up and resets when it falls, and every
* second stage carries a falling edge through a copy of the cell's read path.
xstage1 REPLICA_WL CHAIN1 VDD VSS delay_stage
xstage2 CHAIN1 CHAIN2 VDD VSS delay_stage
xstage3 CHAIN2 CHAIN3 VDD VSS delay_stage
xstage4 CHAIN3 CHAIN4 VDD VSS delay_stage
xstage5 CHAIN4 CHAIN5 VDD VSS delay_stage
xstage6 CHAIN5 CHAIN6 VDD VSS delay_stage
xstage7 CHAIN6 CHAIN7 VDD VSS delay_stage
xstage8 CHAIN7 CHAIN8 VDD VSS delay_stage
xstage9 CHAIN8 CHAIN9 VDD VSS delay_stage
xstage10 CHAIN9 CHAIN10 VDD VSS delay_stage
xstage11 CHAIN10 CHAIN11 VDD VSS delay_stage
xstage12 CHAIN11 CHAIN12 VDD VSS delay_stage
xstage13 CHAIN12 CHAIN13 VDD VSS delay_stage
xstage14 CHAIN13 CHAIN14 VDD VSS delay_stage

* Taps on the replica and the even nodes, which rise with it. Code 7 takes the replica itself,
* so that it closes the read gates at nearly zero split. Each tap has its own small inverter so
* that the chain never drives the mux tree.
xtap0_p TAP0_N CHAIN14 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap0_n TAP0_N CHAIN14 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap1_p TAP1_N CHAIN12 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap1_n TAP1_N CHAIN12 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap2_p TAP2_N CHAIN10 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap2_n TAP2_N CHAIN10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap3_p TAP3_N CHAIN8 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap3_n TAP3_N CHAIN8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap4_p TAP4_N CHAIN6 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap4_n TAP4_N CHAIN6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap5_p TAP5_N CHAIN4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap5_n TAP5_N CHAIN4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap6_p TAP6_N CHAIN2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap6_n TAP6_N CHAIN2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap7_p TAP7_N REPLICA_WL VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap7_n TAP7_N REPLICA_WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

xtaps TAP0_N TAP1_N TAP2_N TAP3_N TAP4_N TAP5_N TAP6_N TAP7_N TRIM0 TRIM1 TRIM2 TAP_N VDD VSS tap_mux

* SAE buffer. The wide pull-up drives the gate close and the sense latch, and its 0.18 um length
* cuts its standby leakage.
xm2 SAE TAP_N VDD VDD sg13_lv_pmos w=1.2u l=0.18u ng=1 m=1
xm3 SAE TAP_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.ends sense_timer
