* Access control: clock buffer, input registers and the self-timed access state

* gates
.subckt ctl_inv A Y VDD VSS wn=0.3u wp=0.6u lp=0.13u
xmp Y A VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1 m=1
xmn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
.ends ctl_inv

* Slow inverter for delay lines, stacked NMOS and a long PMOS to keep its leakage low
.subckt ctl_slow A Y VDD VSS
xmp Y A VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
xmn1 Y A STACK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xmn2 STACK A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends ctl_slow

.subckt ctl_nand2 A B Y VDD VSS wn=0.3u wp=0.3u lp=0.13u
xmpa Y A VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1 m=1
xmpb Y B VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1 m=1
xmna Y A STACK VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xmnb STACK B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
.ends ctl_nand2

.subckt ctl_nand3 A B C Y VDD VSS wn=0.45u wp=0.3u lp=0.13u
xmpa Y A VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1 m=1
xmpb Y B VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1 m=1
xmpc Y C VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1 m=1
xmna Y A UPPER VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xmnb UPPER B LOWER VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xmnc LOWER C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
.ends ctl_nand3

.subckt ctl_nand4 A B C D Y VDD VSS wn=0.6u wp=0.3u lp=0.13u
xmpa Y A VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1 m=1
xmpb Y B VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1 m=1
xmpc Y C VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1 m=1
xmpd Y D VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1 m=1
xmna Y A STACK1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xmnb STACK1 B STACK2 VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xmnc STACK2 C STACK3 VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xmnd STACK3 D VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
.ends ctl_nand4

.subckt ctl_nor2 A B Y VDD VSS wn=0.3u wp=0.6u lp=0.13u
xmpa STACK A VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1 m=1
xmpb Y B STACK VDD sg13_lv_pmos w={wp} l={lp} ng=1 m=1
xmna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xmnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
.ends ctl_nor2

.subckt control CLK CS WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 TRIM2 WL_OFF SAE WRITE_END
+ PRE_N WLEN RSEL_N0 RSEL_N1 WSEL0 WSEL1 WEN SAE_N RA1 RA2 RA3 RA4 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7
+ TQ0 TQ1 TQ2 SSTART WSTART VDD VSS

* clock buffer
xclock1 CLK CLOCK_N VDD VSS ctl_inv wn=0.6u wp=1.2u lp=0.13u
xclock2 CLOCK_N CLOCK VDD VSS ctl_inv wn=1u wp=4u lp=0.25u

* input registers
xreg_cs CS CLOCK CS_Q VDD VSS register
xreg_we WE CLOCK WE_Q VDD VSS register
xreg_a0 A0 CLOCK A0_Q VDD VSS register
xreg_a1 A1 CLOCK RA1 VDD VSS register
xreg_a2 A2 CLOCK RA2 VDD VSS register
xreg_a3 A3 CLOCK RA3 VDD VSS register
xreg_a4 A4 CLOCK RA4 VDD VSS register
xreg_d0 D0 CLOCK DQ0 VDD VSS register
xreg_d1 D1 CLOCK DQ1 VDD VSS register
xreg_d2 D2 CLOCK DQ2 VDD VSS register
xreg_d3 D3 CLOCK DQ3 VDD VSS register
xreg_d4 D4 CLOCK DQ4 VDD VSS register
xreg_d5 D5 CLOCK DQ5 VDD VSS register
xreg_d6 D6 CLOCK DQ6 VDD VSS register
xreg_d7 D7 CLOCK DQ7 VDD VSS register
xreg_trim0 TRIM0 CLOCK TQ0 VDD VSS register
xreg_trim1 TRIM1 CLOCK TQ1 VDD VSS register
xreg_trim2 TRIM2 CLOCK TQ2 VDD VSS register

* Start pulse. It opens only after the registers have settled, so that a CS_Q left high
* by the previous cycle cannot start an access.
xlate1 CLOCK LATE1 VDD VSS ctl_slow
xlate2 LATE1 LATE2 VDD VSS ctl_slow
xlate3 LATE2 LATE3 VDD VSS ctl_slow
xlate4 LATE3 LATE4 VDD VSS ctl_slow
xlate5 LATE4 LATE5 VDD VSS ctl_slow
xlate6 LATE5 CLOCK_LATE VDD VSS ctl_slow
xwidth1 CLOCK_LATE WIDTH1 VDD VSS ctl_slow
xwidth2 WIDTH1 WIDTH2 VDD VSS ctl_slow
xwidth3 WIDTH2 WIDTH3 VDD VSS ctl_slow
xwidth4 WIDTH3 WIDTH4 VDD VSS ctl_slow
xwidth5 WIDTH4 CLOCK_LATE_N VDD VSS ctl_slow
xset CLOCK_LATE CLOCK_LATE_N CS_Q SET_N VDD VSS ctl_nand3 wn=0.45u wp=0.3u lp=0.13u

* access state, set by the start pulse and cleared by the reset delay
xactive SET_N ACTIVE_N ACTIVE VDD VSS ctl_nand2 wn=0.3u wp=1u lp=0.25u
xactive_n ACTIVE RESET_N ACTIVE_N VDD VSS ctl_nand2 wn=0.45u wp=0.3u lp=0.13u
* Power-up bias. The gate load holds ACTIVE_N at VDD while the supply ramps, so the state comes up idle.
xactive_bias VDD ACTIVE_N VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
xidle ACTIVE IDLE VDD VSS ctl_inv wn=0.6u wp=1.2u lp=0.13u
xidle_fast ACTIVE IDLE_FAST VDD VSS ctl_inv wn=0.6u wp=1.2u lp=0.13u
xbusy IDLE BUSY VDD VSS ctl_inv wn=0.3u wp=0.6u lp=0.25u

* operation
xwe_n WE_Q WE_N VDD VSS ctl_inv wn=0.3u wp=0.6u lp=0.13u
xa0_n A0_Q A0_N VDD VSS ctl_inv wn=0.3u wp=0.6u lp=0.13u
xread IDLE WE_Q READ VDD VSS ctl_nor2 wn=0.3u wp=0.9u lp=0.25u
xwrite IDLE WE_N WRITE VDD VSS ctl_nor2 wn=0.3u wp=0.9u lp=0.25u

* Sense timer start. The timer is started at every clock edge, well ahead of WLEN, so that
* its lead cancels the fixed delay of the tap mux and the wordline path. The start pulse
* aborts it unless the access is a read, and a run that ends with no access clears itself.
xedge CLOCK LATE3 EDGE_N VDD VSS ctl_nand2 wn=0.3u wp=0.3u lp=0.13u
xnot_read CS_Q WE_N NOT_READ VDD VSS ctl_nand2 wn=0.3u wp=0.3u lp=0.13u
xabort CLOCK_LATE CLOCK_LATE_N NOT_READ ABORT_N VDD VSS ctl_nand3 wn=0.45u wp=0.3u lp=0.13u
xorphan SAE IDLE ORPHAN_N VDD VSS ctl_nand2 wn=0.3u wp=0.3u lp=0.13u
xtimer EDGE_N TIMER_N TIMER VDD VSS ctl_nand2 wn=0.3u wp=0.6u lp=0.25u
xtimer_n TIMER ABORT_N RESET_N ORPHAN_N TIMER_N VDD VSS ctl_nand4 wn=0.6u wp=0.3u lp=0.13u
xsstart TIMER_N SSTART VDD VSS ctl_inv wn=0.3u wp=0.9u lp=0.25u
xtimer_bias VDD TIMER_N VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1


* precharge, released at once and restored last
xidle_late1 IDLE IDLE_LATE1 VDD VSS ctl_slow
xidle_late2 IDLE_LATE1 IDLE_LATE VDD VSS ctl_slow
xpre IDLE_FAST IDLE_LATE PRE_N VDD VSS ctl_nand2 wn=1u wp=2.5u lp=0.25u

* column gates, opened after PRE_N and closed with the access state
xrsel0 READ PRE_N A0_N RSEL_N0 VDD VSS ctl_nand3 wn=1u wp=0.6u lp=0.13u
xrsel1 READ PRE_N A0_Q RSEL_N1 VDD VSS ctl_nand3 wn=1u wp=0.6u lp=0.13u
xwsel0_n WRITE PRE_N A0_N WSEL0_N VDD VSS ctl_nand3 wn=0.45u wp=0.3u lp=0.13u
xwsel0 WSEL0_N WSEL0 VDD VSS ctl_inv wn=0.6u wp=1.5u lp=0.25u
xwsel1_n WRITE PRE_N A0_Q WSEL1_N VDD VSS ctl_nand3 wn=0.45u wp=0.3u lp=0.13u
xwsel1 WSEL1_N WSEL1 VDD VSS ctl_inv wn=0.6u wp=1.5u lp=0.25u
xwen_n WRITE PRE_N WEN_N VDD VSS ctl_nand2 wn=0.45u wp=0.3u lp=0.13u
xwen WEN_N WEN VDD VSS ctl_inv wn=0.6u wp=1.5u lp=0.25u

* The write timer starts with the driver, so that its delay is all overlap of WEN and the wordline.
xwstart WEN_N WSTART VDD VSS ctl_inv wn=0.3u wp=0.9u lp=0.25u

* Wordline enable, until WL_OFF in a read or WRITE_END in a write. The start pulse already
* waits for the registers, so the row address has crossed the predecoder before WLEN rises.
xstop_read WL_OFF WE_N RUN_READ VDD VSS ctl_nand2 wn=0.6u wp=0.6u lp=0.13u
xstop_write WRITE_END RUN_WRITE VDD VSS ctl_inv wn=0.3u wp=0.6u lp=0.13u
xwlen_n ACTIVE RUN_READ RUN_WRITE WLEN_N VDD VSS ctl_nand3 wn=1.5u wp=1.5u lp=0.13u
xwlen WLEN_N WLEN VDD VSS ctl_inv wn=3u wp=8u lp=0.25u

* Sense enable, reads only. It is released two gates after the read gates close.
xsense_n SAE BUSY WE_N SENSE_N VDD VSS ctl_nand3 wn=0.45u wp=0.3u lp=0.13u
xsense SENSE_N SENSE VDD VSS ctl_inv wn=0.3u wp=0.9u lp=0.25u
xsae_n SENSE SAE_N VDD VSS ctl_inv wn=0.6u wp=1.5u lp=0.13u

* reset delay from SAE or WRITE_END, then clear the access state
xdone SENSE WRITE_END DONE_N VDD VSS ctl_nor2 wn=0.3u wp=0.6u lp=0.13u
xreset1 DONE_N RESET1 VDD VSS ctl_slow
xreset2 RESET1 RESET2 VDD VSS ctl_slow
xreset3 RESET2 DONE_LATE VDD VSS ctl_slow
xreset DONE_LATE BUSY RESET_N VDD VSS ctl_nand2 wn=0.3u wp=0.3u lp=0.13u

.ends control
