* offset search on a behavioural comparator with a known threshold and hysteresis

* The comparator flips at thr + hys after a read of 0 and at thr - hys after a read of 1.
* garble=1 leaves Q at mid-rail. Within lag mV of the flip the outputs resolve only delay
* after SAE_N falls, and never=1 keeps them from resolving at all. guess_rise and guess_fall
* are the searches' expected flips, as the offset bench gives them to its tied run.
.param thr=17.3 hys=0 garble=0 lag=0 delay=3n never=0 guess_rise=1000 guess_fall=1000
.param vdd=0.9
.param split_low=-100 split_high=100 trial_rise=0 trial_fall=0
.csparam guess_rise={guess_rise}
.csparam guess_fall={guess_fall}

* same phase timing as the offset bench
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

* SAE_N low from just after the gates close until release
.param tfire={tsae+0.2n} trelease={8.8n+extension}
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
.func phase_time() {time - tinit - tphase*floor((time - tinit)/tphase)}
.func decided() {never < 0.5 && v(sae_n) < 0.45 && (near() ? (phase_time() > tfire + delay) : 1)}
bout out 0 v = decided() && split() > flip() ? 0.9 : 0
boutb outb 0 v = decided() && split() < flip() ? 0.9 : 0
bq 0 q i = decided() ? 1e-4*((garble > 0.5 ? 0.45 : (split() > flip() ? 0.9 : 0)) - v(q)) : 0
cq q 0 10f
rq q 0 1G
bresolved resolved 0 v = v(out) > 0.45 || v(outb) > 0.45 ? 0.9 : 0

.save v(vdd) v(xslice.dl) v(xslice.dlb) v(out) v(outb) v(q) v(sae_n) v(resolved)

.include ../../benches/bisect.ctl
.end
