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

* Enable latch of a clock gate, open while CLOCK is low. STORE follows D and Q_N is its inverse.
* Minimum NMOS and 0.3/0.25 PMOS throughout, as in the register, since it is off the access path.
.subckt ctl_enable_latch D CLOCK CLOCK_N STORE Q_N VDD VSS
xpass_p STORE CLOCK D VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
xpass_n STORE CLOCK_N D VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xout_p Q_N STORE VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
xout_n Q_N STORE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* keeper, clocked so that it never fights the pass devices
xkeep_p1 KEEP_P Q_N VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
xkeep_p2 STORE CLOCK_N KEEP_P VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
xkeep_n2 STORE CLOCK KEEP_N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xkeep_n1 KEEP_N Q_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends ctl_enable_latch

* Read gate driver. The three open conditions pull RSEL_N down through a stack of four, and the
* wide OPEN pull-up closes the gates fast. The drawn slices put about 75 fF on RSEL_N, and PRE_N
* kicks it up by 1.3 fF a slice just as the stack turns on.
.subckt ctl_read_gate READ PRE_N SELECT OPEN RSEL_N VDD VSS
xmpr RSEL_N READ VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmpp RSEL_N PRE_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xmps RSEL_N SELECT VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xmpo RSEL_N OPEN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 m=1
* stack of 2.4 um, so RSEL_N falls about as fast into the drawn load as 1.2 um did into the estimate
xmno RSEL_N OPEN STACK1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
xmnr STACK1 READ STACK2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
xmnp STACK2 PRE_N STACK3 VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
xmns STACK3 SELECT VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
.ends ctl_read_gate

* WLEN gate, the inverse of WLEN_N or of SAE, PULSE_DONE and READ all high, so that the later of
* SAE and PULSE_DONE ends a read's wordline through this one gate
.subckt ctl_wordline_gate WLEN_N SAE PULSE_DONE READ WLEN VDD VSS
* 3 um long, the only device off in standby, a little wider than the old inverter's 2.5 um to
* make up for the series PMOS below it; wider slows WLEN_N and so the replica
xmpw WLEN WLEN_N UPPER VDD sg13_lv_pmos w=3u l=0.25u ng=1 m=1
* WLEN rises through PULSE_DONE's PMOS, which is low at every start. SAE's stays small to keep
* the sense enable's load down, and READ's only holds WLEN up in a write once PULSE_DONE is high.
xmpd UPPER PULSE_DONE VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xmps UPPER SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xmpr UPPER READ VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* the old inverter's pull-down, for the end of a write and the idle state
xmnw WLEN WLEN_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* stack of 2 um, close to the old 1 um pull-down; SAE, mostly the last to rise, on top
xmns WLEN SAE STACK1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmnd STACK1 PULSE_DONE STACK2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmnr STACK2 READ VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends ctl_wordline_gate

.subckt control CLK CS WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 TRIM2 RESOLVED SAE WRITE_END
+ PRE_N WLEN RSEL_N0 RSEL_N1 WSEL0 WSEL1 WEN SAE_N A0_Q RA1 RA2 RA3 RA4 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7
+ TQ0 TQ1 TQ2 WLEN_EARLY WSTART PULSE_DONE VDD VSS

* clock buffer
* xclock2 drives only the CS register, the two enable latches and the start pulse
xclock1 CLK CLOCK_N VDD VSS ctl_inv wn=0.6u wp=1.2u lp=0.13u
xclock2 CLOCK_N CLOCK VDD VSS ctl_inv wn=0.3u wp=0.9u lp=0.25u

* Clock gates. The access registers (WE, address, trim) are clocked only when CS is high and
* the data registers only in a write, so a read leaves DQ still. Each enable is latched while
* CLK is low, and the gated clock is a NOR on CLOCK_N, which falls before CLOCK rises and
* rises before the latch opens again, so a gated clock never glitches.
xaccess_latch CS CLOCK CLOCK_N ACCESS_EN ACCESS_EN_N VDD VSS ctl_enable_latch
* minimum, long PMOS for leakage
xwrite_request WE CS WRITE_REQUEST_N VDD VSS ctl_nand2 wn=0.15u wp=0.3u lp=0.25u
xwrite_latch WRITE_REQUEST_N CLOCK CLOCK_N WRITE_EN_N WRITE_EN VDD VSS ctl_enable_latch
* ten register clock inputs each, about 15 fF
xaccess_clock CLOCK_N ACCESS_EN_N ACCESS_CLOCK VDD VSS ctl_nor2 wn=0.3u wp=1.2u lp=0.13u
xdata_clock CLOCK_N WRITE_EN_N DATA_CLOCK VDD VSS ctl_nor2 wn=0.3u wp=1.2u lp=0.13u

* input registers
xreg_cs CS CLOCK CS_Q VDD VSS register
xreg_we WE ACCESS_CLOCK WE_Q VDD VSS register
xreg_a0 A0 ACCESS_CLOCK A0_Q VDD VSS register
xreg_a1 A1 ACCESS_CLOCK RA1 VDD VSS register
xreg_a2 A2 ACCESS_CLOCK RA2 VDD VSS register
xreg_a3 A3 ACCESS_CLOCK RA3 VDD VSS register
xreg_a4 A4 ACCESS_CLOCK RA4 VDD VSS register
xreg_d0 D0 DATA_CLOCK DQ0 VDD VSS register
xreg_d1 D1 DATA_CLOCK DQ1 VDD VSS register
xreg_d2 D2 DATA_CLOCK DQ2 VDD VSS register
xreg_d3 D3 DATA_CLOCK DQ3 VDD VSS register
xreg_d4 D4 DATA_CLOCK DQ4 VDD VSS register
xreg_d5 D5 DATA_CLOCK DQ5 VDD VSS register
xreg_d6 D6 DATA_CLOCK DQ6 VDD VSS register
xreg_d7 D7 DATA_CLOCK DQ7 VDD VSS register
xreg_trim0 TRIM0 ACCESS_CLOCK TQ0 VDD VSS register
xreg_trim1 TRIM1 ACCESS_CLOCK TQ1 VDD VSS register
xreg_trim2 TRIM2 ACCESS_CLOCK TQ2 VDD VSS register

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
xwidth5 WIDTH4 WIDTH5 VDD VSS ctl_slow
xwidth6 WIDTH5 WIDTH6 VDD VSS ctl_slow
xwidth7 WIDTH6 CLOCK_LATE_N VDD VSS ctl_slow
xset CLOCK_LATE CLOCK_LATE_N CS_Q SET_N VDD VSS ctl_nand3 wn=0.45u wp=0.3u lp=0.13u

* Access state, set by the start pulse and cleared by the reset delay. The latch must be fully
* flipped before the start pulse ends, because a latch left near its balance point resolves late,
* and by an amount that moved with the integration tolerance. Hence seven width stages and a 2 um
* set pull-up. The pull-up stays at 0.25 um, since at 0.13 um its leakage set the latch during a
* slow supply ramp at ff, 85 C.
xactive_set ACTIVE SET_N VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 m=1
xactive_hold ACTIVE ACTIVE_N VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 m=1
xactive_n1 ACTIVE SET_N ACTIVE_STACK VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xactive_n2 ACTIVE_STACK ACTIVE_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xactive_n ACTIVE RESET_N ACTIVE_N VDD VSS ctl_nand2 wn=0.8u wp=0.6u lp=0.13u
* Power-up bias. The gate load holds ACTIVE_N at VDD while the supply ramps, so the state comes up idle.
xactive_bias VDD ACTIVE_N VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
xidle ACTIVE IDLE VDD VSS ctl_inv wn=0.6u wp=1.2u lp=0.13u
xidle_fast ACTIVE IDLE_FAST VDD VSS ctl_inv wn=0.6u wp=1.2u lp=0.13u
xbusy IDLE BUSY VDD VSS ctl_inv wn=0.45u wp=1.2u lp=0.25u

* operation
xwe_n WE_Q WE_N VDD VSS ctl_inv wn=0.3u wp=0.6u lp=0.13u
xa0_n A0_Q A0_N VDD VSS ctl_inv wn=0.3u wp=0.6u lp=0.13u
xread IDLE WE_Q READ VDD VSS ctl_nor2 wn=0.3u wp=0.9u lp=0.25u
xwrite IDLE WE_N WRITE VDD VSS ctl_nor2 wn=0.3u wp=0.9u lp=0.25u

* precharge, released at once and restored last, never while the amplifiers are enabled
xidle_late1 IDLE IDLE_LATE1 VDD VSS ctl_slow
xidle_late2 IDLE_LATE1 IDLE_LATE VDD VSS ctl_slow
xpre IDLE_FAST IDLE_LATE SAE_N PRE_N VDD VSS ctl_nand3 wn=2.5u wp=2.5u lp=0.25u

* read gates, opened after PRE_N and closed by the sense enable
xrsel0 READ PRE_N A0_N OPEN RSEL_N0 VDD VSS ctl_read_gate
xrsel1 READ PRE_N A0_Q OPEN RSEL_N1 VDD VSS ctl_read_gate

* Write gates. Each drawn slice adds about 3 fF of track to WSEL and WEN besides its gates, and
* the write timer starts from WEN_N, so a late WEN or WSEL shortens the write. Their PMOS stay
* long, because they are off and leak in standby.
xwsel0_n WRITE PRE_N A0_N WSEL0_N VDD VSS ctl_nand3 wn=0.9u wp=0.3u lp=0.13u
xwsel0 WSEL0_N WSEL0 VDD VSS ctl_inv wn=0.6u wp=3u lp=0.25u
xwsel1_n WRITE PRE_N A0_Q WSEL1_N VDD VSS ctl_nand3 wn=0.9u wp=0.3u lp=0.13u
xwsel1 WSEL1_N WSEL1 VDD VSS ctl_inv wn=0.6u wp=3u lp=0.25u
xwen_n WRITE PRE_N WEN_N VDD VSS ctl_nand2 wn=0.9u wp=0.3u lp=0.13u
xwen WEN_N WEN VDD VSS ctl_inv wn=0.6u wp=4u lp=0.25u

* The write timer starts with the driver, so that its delay is all overlap of WEN and the wordline.
xwstart WEN_N WSTART VDD VSS ctl_inv wn=0.3u wp=0.9u lp=0.25u

* Wordline enable, until WRITE_END in a write. In a read it ends at SAE or at PULSE_DONE from the
* sense timer, whichever comes later, straight through the WLEN gate, and the end state holds it
* from then on. The start pulse does not wait for the address registers: the predecoder's line
* drivers settle a new row group's line before WLEN rises, with about 50 ps to spare at ss,
* 1.32 V, 85 C, the narrowest of the corners probed.
xstop_write WRITE_END RUN_WRITE VDD VSS ctl_inv wn=0.3u wp=0.6u lp=0.13u
* 1 um, since WLEN_N drives only the WLEN gate and the replica's copy
xwlen_n ACTIVE RUN_WRITE END_HOLD_N WLEN_N VDD VSS ctl_nand3 wn=1u wp=1u lp=0.13u
xwlen WLEN_N SAE PULSE_DONE READ WLEN VDD VSS ctl_wordline_gate

* End state, set in a read once the sense state and PULSE_DONE are both up, and held until the
* access ends. SAE and PULSE_DONE fall with the replica, which follows WLEN_N, so they stay up
* until this state holds the wordline down.
xend_set SENSE PULSE_DONE END_SET_N VDD VSS ctl_nand2 wn=0.3u wp=0.3u lp=0.13u
* long pull-ups, since both are off in standby
xend END_SET_N END_HOLD_N END VDD VSS ctl_nand2 wn=0.3u wp=0.3u lp=0.25u
xend_hold END ACTIVE END_HOLD_N VDD VSS ctl_nand2 wn=0.3u wp=0.3u lp=0.13u

* The replica wordline takes its own copy of WLEN, which skips the row decoder's group gate and
* so leads the wordline. The lead brings code 7 close to zero split. The copy is a weak inverter,
* which keeps the lead near what it was when one WLEN drove all 16 rows. It is half its former
* size, since the replica's driver that it drives was halved with the wordline's eight cells.
xwlen_early WLEN_N WLEN_EARLY VDD VSS ctl_inv wn=0.15u wp=0.2u lp=0.13u

* Sense state, set by SAE in a read and held until the access ends. SAE itself is not held:
* ending WLEN drops the replica wordline, and the timer resets stage by stage.
* 0.8 um pull-ups, because SAE is often still high when ACTIVE falls (the replica drops only
* once the end state holds the wordline), so SENSE_SET_N rises through ACTIVE's PMOS alone
xsense_set SAE ACTIVE WE_N SENSE_SET_N VDD VSS ctl_nand3 wn=1u wp=0.8u lp=0.13u
xsense SENSE_SET_N SENSE_HOLD_N SENSE VDD VSS ctl_nand2 wn=1.2u wp=1u lp=0.13u
xsense_hold SENSE ACTIVE SENSE_HOLD_N VDD VSS ctl_nand2 wn=0.3u wp=1u lp=0.13u
* SAE_N carries eight amplifiers and the wire, about 50 fF.
xsae_n SENSE SAE_N VDD VSS ctl_inv wn=2u wp=3u lp=0.13u

* Gate close, straight from SAE and then from the held state. OPEN drives the gates of the
* two 6 um close pull-ups.
xopen SAE SENSE OPEN VDD VSS ctl_nor2 wn=2.5u wp=1.5u lp=0.13u

* End of access, once every amplifier has resolved in a read or at WRITE_END in a write. The
* path on to SAE_N is eight gates, which leaves the output latches time to settle.
xread_done SENSE RESOLVED READ_DONE_N VDD VSS ctl_nand2 wn=0.45u wp=0.3u lp=0.13u
xdone READ_DONE_N RUN_WRITE DONE VDD VSS ctl_nand2 wn=0.3u wp=0.6u lp=0.13u
xreset DONE BUSY RESET_N VDD VSS ctl_nand2 wn=0.6u wp=0.3u lp=0.13u

.ends control

* Completion of the eight amplifiers, high once OUT or OUTB of each is high
.subckt sense_done OUT0 OUTB0 OUT1 OUTB1 OUT2 OUTB2 OUT3 OUTB3 OUT4 OUTB4 OUT5 OUTB5 OUT6 OUTB6 OUT7 OUTB7 RESOLVED VDD VSS

* one pending flag per amplifier, small gates to keep the load on OUT and OUTB light
xpending0 OUT0 OUTB0 PENDING0 VDD VSS ctl_nor2 wn=0.15u wp=0.3u lp=0.13u
xpending1 OUT1 OUTB1 PENDING1 VDD VSS ctl_nor2 wn=0.15u wp=0.3u lp=0.13u
xpending2 OUT2 OUTB2 PENDING2 VDD VSS ctl_nor2 wn=0.15u wp=0.3u lp=0.13u
xpending3 OUT3 OUTB3 PENDING3 VDD VSS ctl_nor2 wn=0.15u wp=0.3u lp=0.13u
xpending4 OUT4 OUTB4 PENDING4 VDD VSS ctl_nor2 wn=0.15u wp=0.3u lp=0.13u
xpending5 OUT5 OUTB5 PENDING5 VDD VSS ctl_nor2 wn=0.15u wp=0.3u lp=0.13u
xpending6 OUT6 OUTB6 PENDING6 VDD VSS ctl_nor2 wn=0.15u wp=0.3u lp=0.13u
xpending7 OUT7 OUTB7 PENDING7 VDD VSS ctl_nor2 wn=0.15u wp=0.3u lp=0.13u

* tree
xpair0 PENDING0 PENDING1 PAIR0 VDD VSS ctl_nor2 wn=0.15u wp=1u lp=0.13u
xpair1 PENDING2 PENDING3 PAIR1 VDD VSS ctl_nor2 wn=0.15u wp=1u lp=0.13u
xpair2 PENDING4 PENDING5 PAIR2 VDD VSS ctl_nor2 wn=0.15u wp=1u lp=0.13u
xpair3 PENDING6 PENDING7 PAIR3 VDD VSS ctl_nor2 wn=0.15u wp=1u lp=0.13u
xquad0 PAIR0 PAIR1 QUAD0_N VDD VSS ctl_nand2 wn=0.3u wp=0.3u lp=0.13u
xquad1 PAIR2 PAIR3 QUAD1_N VDD VSS ctl_nand2 wn=0.3u wp=0.3u lp=0.13u
xall QUAD0_N QUAD1_N RESOLVED VDD VSS ctl_nor2 wn=0.3u wp=1.5u lp=0.13u

.ends sense_done
