* Sense timer, a replica wordline followed by tracking stages and eight taps selected by TRIM

.subckt sense_timer WLEN TRIM0 TRIM1 TRIM2 SAE PULSE_DONE VDD VSS

* replica wordline, a selected driver and the load of one wordline
xreplica VDD VDD WLEN REPLICA_WL VDD VSS wordline_driver
* 16 access gates and 40 um of Metal1 at 0.2 fF/um
xm1 VSS REPLICA_WL VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 m=1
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

* Taps. Code 7 takes the replica itself and code 6 the second node, and from there each code
* steps back one stage, so codes 5 to 0 take CHAIN3 to CHAIN8. A falling node needs a second
* inverter to give TAP_N the same edge. Its first inverter has a wide pull-up, so that it trips
* early on the slow falling edge and adds less than a stage.

* rising nodes, minimum inverters that keep the mux tree off the chain
xtap7_p TAP7_N REPLICA_WL VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap7_n TAP7_N REPLICA_WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap6_p TAP6_N CHAIN2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap6_n TAP6_N CHAIN2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap4_p TAP4_N CHAIN4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap4_n TAP4_N CHAIN4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap2_p TAP2_N CHAIN6 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap2_n TAP2_N CHAIN6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap0_p TAP0_N CHAIN8 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap0_n TAP0_N CHAIN8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* falling nodes, a high-threshold inverter into a minimum one
xtap5_p1 TAP5 CHAIN3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xtap5_n1 TAP5 CHAIN3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap5_p2 TAP5_N TAP5 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap5_n2 TAP5_N TAP5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap3_p1 TAP3 CHAIN5 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xtap3_n1 TAP3 CHAIN5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap3_p2 TAP3_N TAP3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap3_n2 TAP3_N TAP3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap1_p1 TAP1 CHAIN7 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xtap1_n1 TAP1 CHAIN7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap1_p2 TAP1_N TAP1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap1_n2 TAP1_N TAP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

xtaps TAP0_N TAP1_N TAP2_N TAP3_N TAP4_N TAP5_N TAP6_N TAP7_N TRIM0 TRIM1 TRIM2 TAP_N VDD VSS tap_mux

* SAE buffer. The wide pull-up drives the gate close and the sense latch, and its 0.18 um length
* cuts its standby leakage.
xm2 SAE TAP_N VDD VDD sg13_lv_pmos w=1.2u l=0.18u ng=1 m=1
xm3 SAE TAP_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* Earliest end of a read's wordline. Two more stages after CHAIN8 place it a full wordline rise
* after the row's wordline at every corner, so the fastest codes still give the row a whole pulse.
* The stages sit past the last tap and change no code's delay but code 0's, by one gate load.
xstage9 CHAIN8 CHAIN9 VDD VSS delay_stage
xstage10 CHAIN9 CHAIN10 VDD VSS delay_stage
* minimum inverter on the chain
xpulse_done1_p PULSE_DONE_N CHAIN10 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xpulse_done1_n PULSE_DONE_N CHAIN10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* drive for the WLEN gate and the end state, about 6 fF; the pull-up is off in standby, so it is long
xpulse_done2_p PULSE_DONE PULSE_DONE_N VDD VDD sg13_lv_pmos w=1.2u l=0.25u ng=1 m=1
xpulse_done2_n PULSE_DONE PULSE_DONE_N VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1

.ends sense_timer
