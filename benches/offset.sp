* sense amplifier offset by bisection, one column slice, one well tie a run

* offset_mv is the split V(DL) - V(DLB) in mV at which the read flips (above it OUT goes high).
* benches/offset.py runs this deck once with each well tie on the same seed.

.param split_low=-100 split_high=100 trial_rise=0 trial_fall=0

* Where each search expects its flip, in mV, and outside the window where nothing is known.
* benches/offset.py gives the tied run the flips of the body-biased run on the same draw.
.param guess_rise=1000 guess_fall=1000
.csparam guess_rise={guess_rise}
.csparam guess_fall={guess_fall}

* Four phases, each from its start pulse: a read of 0, the rising trial, a read of 1, the falling
* trial. bisect.ctl lengthens every phase by extension when a read is still pending at tlimit.
.param extension=0
.param edge=100p tinit=1.5n tphase={13n+extension}
.param tsource=0.2n tramp=0.2n tsae=4.6n tsae_width=1n tlimit={11.6n+extension} tprecharge={9n+extension} thold={12.3n+extension}
.param ts1={tinit} ts2={tinit+tphase} ts3={tinit+2*tphase} ts4={tinit+3*tphase}
.csparam t_start_1={ts1}
.csparam t_start_2={ts2}
.csparam t_start_3={ts3}
.csparam t_start_4={ts4}
.csparam t_limit_1={ts1+tlimit}
.csparam t_limit_2={ts2+tlimit}
.csparam t_limit_3={ts3+tlimit}
.csparam t_limit_4={ts4+tlimit}
.csparam t_hold_1={ts1+thold}
.csparam t_hold_2={ts2+thold}
.csparam t_hold_3={ts3+thold}
.csparam t_hold_4={ts4+thold}
.csparam t_sae_2={ts2+tsae}
.csparam t_sae_4={ts4+tsae}
.csparam t_stop={ts4+tphase}

vdd vdd 0 {vdd}

* start pulse into the access state, 1 ns low
vset set_src 0 pwl(0 {vdd}
+ {ts1} {vdd} {ts1+edge} 0 {ts1+1n} 0 {ts1+1n+edge} {vdd}
+ {ts2} {vdd} {ts2+edge} 0 {ts2+1n} 0 {ts2+1n+edge} {vdd}
+ {ts3} {vdd} {ts3+edge} 0 {ts3+1n} 0 {ts3+1n+edge} {vdd}
+ {ts4} {vdd} {ts4+edge} 0 {ts4+1n} 0 {ts4+1n+edge} {vdd})

* SAE from the sense timer's tap buffer, dropped early as in a read
vsae sae_src 0 pwl(0 0
+ {ts1+tsae} 0 {ts1+tsae+edge} {vdd} {ts1+tsae+tsae_width} {vdd} {ts1+tsae+tsae_width+edge} 0
+ {ts2+tsae} 0 {ts2+tsae+edge} {vdd} {ts2+tsae+tsae_width} {vdd} {ts2+tsae+tsae_width+edge} 0
+ {ts3+tsae} 0 {ts3+tsae+edge} {vdd} {ts3+tsae+tsae_width} {vdd} {ts3+tsae+tsae_width+edge} 0
+ {ts4+tsae} 0 {ts4+tsae+edge} {vdd} {ts4+tsae+tsae_width} {vdd} {ts4+tsae+tsae_width+edge} 0)

rset set_src set_n 1k
rsae sae_src sae 1k
rwe_q we_q 0 1k
rwe_n vdd we_n 1k
rrun_write vdd run_write 1k
ra0_n vdd a0_n 1k
ra0_q a0_q 0 1k
rwsel0 wsel0 0 1k
rwsel1 wsel1 0 1k
rwen wen 0 1k
rd d 0 1k
vss vss 0 0

* SAE closes the read gates through OPEN and fires SAE_N two gates later, so the amplifier
* resolves on the held split. The access ends once the amplifier has resolved, through the
* control's own access state and one branch of its completion tree. offset.py copies all of
* these from spice/control.sp, with WE_N high.
.include sense_path.sp

* the other branches of the completion tree, as if their seven amplifiers had resolved
rpending1 pending1 0 1k
rpair1 vdd pair1 1k
rquad1_n quad1_n 0 1k

* gate load of the seven other slices on SAE_N, PRE_N and the read-gate lines
xload_sae_p vdd sae_n vdd vdd sg13_lv_pmos w=14u l=0.2u ng=7 m=1
xload_sae_n 0 sae_n 0 0 sg13_lv_nmos w=6.3u l=0.13u ng=7 m=1
xload_pre vdd pre_n vdd vdd sg13_lv_pmos w=45.5u l=0.13u ng=14 m=1
xload_rsel0 vdd rsel_n0 vdd vdd sg13_lv_pmos w=21u l=0.13u ng=14 m=1
xload_rsel1 vdd rsel_n1 vdd vdd sg13_lv_pmos w=21u l=0.13u ng=14 m=1
* control wires across the macro, as in the top level
cwire_sae_n sae_n 0 8f
cwire_pre_n pre_n 0 8f
cwire_rsel_n0 rsel_n0 0 8f
cwire_rsel_n1 rsel_n1 0 8f

* Bitline sources through 2 kOhm. The low side of each phase sits |split| below VDD.
.param bl1={vdd-max(0,-split_low)*1m} blb1={vdd-max(0,split_low)*1m}
.param bl2={vdd-max(0,-trial_rise)*1m} blb2={vdd-max(0,trial_rise)*1m}
.param bl3={vdd-max(0,-split_high)*1m} blb3={vdd-max(0,split_high)*1m}
.param bl4={vdd-max(0,-trial_fall)*1m} blb4={vdd-max(0,trial_fall)*1m}
vbl bl_src 0 pwl(0 {vdd}
+ {ts1+tsource} {vdd} {ts1+tsource+tramp} {bl1} {ts1+tprecharge} {bl1} {ts1+tprecharge+edge} {vdd}
+ {ts2+tsource} {vdd} {ts2+tsource+tramp} {bl2} {ts2+tprecharge} {bl2} {ts2+tprecharge+edge} {vdd}
+ {ts3+tsource} {vdd} {ts3+tsource+tramp} {bl3} {ts3+tprecharge} {bl3} {ts3+tprecharge+edge} {vdd}
+ {ts4+tsource} {vdd} {ts4+tsource+tramp} {bl4} {ts4+tprecharge} {bl4} {ts4+tprecharge+edge} {vdd})
vblb blb_src 0 pwl(0 {vdd}
+ {ts1+tsource} {vdd} {ts1+tsource+tramp} {blb1} {ts1+tprecharge} {blb1} {ts1+tprecharge+edge} {vdd}
+ {ts2+tsource} {vdd} {ts2+tsource+tramp} {blb2} {ts2+tprecharge} {blb2} {ts2+tprecharge+edge} {vdd}
+ {ts3+tsource} {vdd} {ts3+tsource+tramp} {blb3} {ts3+tprecharge} {blb3} {ts3+tprecharge+edge} {vdd}
+ {ts4+tsource} {vdd} {ts4+tsource+tramp} {blb4} {ts4+tprecharge} {blb4} {ts4+tprecharge+edge} {vdd})
rbl bl_src bl0 2k
rblb blb_src blb0 2k

* slice under test, column 0 selected
xslice bl0 blb0 bl1 blb1 rsel_n0 rsel_n1 wsel0 wsel1 pre_n sae_n d wen out outb vdd 0 column_slice
* bitline wire and 16 cells, estimate
cbl0 bl0 0 20f
cblb0 blb0 0 20f
cbl1 bl1 0 20f
cblb1 blb1 0 20f

* next stage: the output latch
xlatch out outb q vdd 0 output_latch
cq q 0 10f

* Start idle. The operating point alone can land in the access state at ff, 85 C, with the
* amplifier parked at balance, so the access latch is set by an initial condition.
.ic v(active)=0

.save v(vdd) v(xslice.dl) v(xslice.dlb) v(out) v(outb) v(q) v(sae_n) v(resolved) v(rsel_n0)

.include ../spice/control.sp
.include ../spice/column_slice.sp

.include bisect.ctl
.end
