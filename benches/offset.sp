* sense amplifier offset by bisection, one column slice, one well tie a run

* offset_mv is the split V(DL) - V(DLB) in mV at which the read flips (above it OUT goes high).
* benches/offset.py runs this deck once with each well tie on the same seed.

.param split_low=-100 split_high=100 trial_rise=0 trial_fall=0

* four phases, each from its PRE_N rise: a read of 0, the rising trial, a read of 1, the falling trial
.param edge=100p tinit=1.5n tphase=10n
.param tsource=0.2n tramp=0.2n tsae=3.6n tsae_width=1n tdec=7.6n trelease=7.8n tprecharge=8.0n thold=9.3n
.param ts1={tinit} ts2={tinit+tphase} ts3={tinit+2*tphase} ts4={tinit+3*tphase}
.csparam t_dec_1={ts1+tdec}
.csparam t_dec_2={ts2+tdec}
.csparam t_dec_3={ts3+tdec}
.csparam t_dec_4={ts4+tdec}
.csparam t_hold_1={ts1+thold}
.csparam t_hold_2={ts2+thold}
.csparam t_hold_3={ts3+thold}
.csparam t_hold_4={ts4+thold}
.csparam t_sae_2={ts2+tsae}
.csparam t_sae_4={ts4+tsae}
.csparam t_stop={ts4+tphase}

vdd vdd 0 {vdd}

* access state: PRE_N, READ, ACTIVE and BUSY as the control drives them, 100 ps edges
vpre pre_src 0 pwl(0 0
+ {ts1} 0 {ts1+edge} {vdd} {ts1+tprecharge} {vdd} {ts1+tprecharge+edge} 0
+ {ts2} 0 {ts2+edge} {vdd} {ts2+tprecharge} {vdd} {ts2+tprecharge+edge} 0
+ {ts3} 0 {ts3+edge} {vdd} {ts3+tprecharge} {vdd} {ts3+tprecharge+edge} 0
+ {ts4} 0 {ts4+edge} {vdd} {ts4+tprecharge} {vdd} {ts4+tprecharge+edge} 0)
vbusy busy_src 0 pwl(0 0
+ {ts1} 0 {ts1+edge} {vdd} {ts1+trelease} {vdd} {ts1+trelease+edge} 0
+ {ts2} 0 {ts2+edge} {vdd} {ts2+trelease} {vdd} {ts2+trelease+edge} 0
+ {ts3} 0 {ts3+edge} {vdd} {ts3+trelease} {vdd} {ts3+trelease+edge} 0
+ {ts4} 0 {ts4+edge} {vdd} {ts4+trelease} {vdd} {ts4+trelease+edge} 0)

* SAE from the sense timer's tap buffer, dropped early as in a read
vsae sae_src 0 pwl(0 0
+ {ts1+tsae} 0 {ts1+tsae+edge} {vdd} {ts1+tsae+tsae_width} {vdd} {ts1+tsae+tsae_width+edge} 0
+ {ts2+tsae} 0 {ts2+tsae+edge} {vdd} {ts2+tsae+tsae_width} {vdd} {ts2+tsae+tsae_width+edge} 0
+ {ts3+tsae} 0 {ts3+tsae+edge} {vdd} {ts3+tsae+tsae_width} {vdd} {ts3+tsae+tsae_width+edge} 0
+ {ts4+tsae} 0 {ts4+tsae+edge} {vdd} {ts4+tsae+tsae_width} {vdd} {ts4+tsae+tsae_width+edge} 0)

rpre pre_src pre_n 1k
rbusy busy_src busy 1k
ractive busy_src active 1k
rread busy_src read 1k
rsae sae_src sae 1k
rwe_n vdd we_n 1k
ra0_n vdd a0_n 1k
ra0_q a0_q 0 1k
rwsel0 wsel0 0 1k
rwsel1 wsel1 0 1k
rwen wen 0 1k
rd d 0 1k
vss vss 0 0

* SAE closes the read gates through OPEN and fires SAE_N two gates later, so the amplifier
* resolves on the held split. offset.py copies these gates from the control with WE_N high.
.include sense_path.sp

* gate load of the seven other slices on SAE_N and the read-gate lines
xload_sae_p vdd sae_n vdd vdd sg13_lv_pmos w=14u l=0.2u ng=7 m=1
xload_sae_n 0 sae_n 0 0 sg13_lv_nmos w=6.3u l=0.13u ng=7 m=1
xload_rsel0 vdd rsel_n0 vdd vdd sg13_lv_pmos w=21u l=0.13u ng=14 m=1
xload_rsel1 vdd rsel_n1 vdd vdd sg13_lv_pmos w=21u l=0.13u ng=14 m=1
* control wires across the macro, as in the top level
cwire_sae_n sae_n 0 8f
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

* next stages: the output latch and the completion flag
xlatch out outb q vdd 0 output_latch
xpending out outb pending vdd 0 ctl_nor2 wn=0.15u wp=0.3u lp=0.13u
cq q 0 10f

.save v(vdd) v(xslice.dl) v(xslice.dlb) v(out) v(outb) v(q) v(sae_n) v(rsel_n0)

.include ../spice/control.sp
.include ../spice/column_slice.sp

.include bisect.ctl
.end
