* offset search on a behavioural comparator with a known threshold and hysteresis

* The comparator flips at thr + hys after a read of 0 and at thr - hys after a read of 1.
* garble=1 leaves both outputs at mid-rail, and within lag mV of the flip they stay there
* until release while Q still takes the right value.
.param thr=17.3 hys=0 garble=0 lag=0
.param vdd=0.9
.param split_low=-100 split_high=100 trial_rise=0 trial_fall=0

* same phase timing as the offset bench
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

* SAE_N low from just after the gates close until release
.param tfire={tsae+0.2n}
vsae sae_n 0 pwl(0 {vdd}
+ {ts1+tfire} {vdd} {ts1+tfire+edge} 0 {ts1+trelease} 0 {ts1+trelease+edge} {vdd}
+ {ts2+tfire} {vdd} {ts2+tfire+edge} 0 {ts2+trelease} 0 {ts2+trelease+edge} {vdd}
+ {ts3+tfire} {vdd} {ts3+tfire+edge} 0 {ts3+trelease} 0 {ts3+trelease+edge} {vdd}
+ {ts4+tfire} {vdd} {ts4+tfire+edge} 0 {ts4+trelease} 0 {ts4+trelease+edge} {vdd})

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

* data lines, 2 kOhm into 100 fF, under the bench's node names
.subckt lines BL BLB
rdl BL DL 2k
rdlb BLB DLB 2k
cdl DL 0 100f
cdlb DLB 0 100f
.ends lines
xslice bl_src blb_src lines

* last read, taken from Q while SAE_N is high and held while it is low
bmemory 0 last i = v(sae_n) > 0.45 ? 1e-4*(v(q)-v(last)) : 0
clast last 0 10f
rlast last 0 1G

* comparator: decides while SAE_N is low, Q tracks the winner and holds after release
.func split() {1000*(v(xslice.dl)-v(xslice.dlb))}
.func flip() {thr + (v(last) < 0.45 ? hys : -hys)}
.func near() {abs(split() - flip()) < lag}
bout out 0 v = garble > 0.5 || near() ? 0.45 : (v(sae_n) < 0.45 && split() > flip() ? 0.9 : 0)
boutb outb 0 v = garble > 0.5 || near() ? 0.45 : (v(sae_n) < 0.45 && split() < flip() ? 0.9 : 0)
bq 0 q i = v(sae_n) < 0.45 ? 1e-4*((split() > flip() ? 0.9 : 0) - v(q)) : 0
cq q 0 10f
rq q 0 1G

.save v(vdd) v(xslice.dl) v(xslice.dlb) v(out) v(outb) v(q)

.include ../../benches/bisect.ctl
.end
