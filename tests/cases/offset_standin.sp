* offset search on behavioural comparators with known thresholds

* thr_a and thr_b are the flip points in mV; garble=1 leaves both outputs at mid-rail
.param thr_a=17.3 thr_b=-23.9 garble=0
.param vdd=0.9
.param stress_split_a=-70 test_split_a=0 stress_split_b=-70 test_split_b=0

* same phase timing as the offset bench
.param edge=100p tinit=1.5n tphase=9n
.param tsel=0.1n tsource=0.2n tramp=0.2n tsae=2.6n tdec=6.6n trelease=6.8n tprecharge=7.0n thold=8.3n
.param ts0={tinit} ts1={tinit+tphase}
.csparam t_dec_stress={ts0+tdec}
.csparam t_hold_stress={ts0+thold}
.csparam t_dec_test={ts1+tdec}
.csparam t_hold_test={ts1+thold}
.csparam t_sae_test={ts1+tsae}
.csparam t_stop={ts1+tphase}

vdd vdd 0 {vdd}
vsae sae_n 0 pwl(0 {vdd}
+ {ts0+tsae} {vdd} {ts0+tsae+edge} 0 {ts0+trelease} 0 {ts0+trelease+edge} {vdd}
+ {ts1+tsae} {vdd} {ts1+tsae+edge} 0 {ts1+trelease} 0 {ts1+trelease+edge} {vdd})

.param bl_a0={vdd-max(0,-stress_split_a)*1m} blb_a0={vdd-max(0,stress_split_a)*1m}
.param bl_a1={vdd-max(0,-test_split_a)*1m} blb_a1={vdd-max(0,test_split_a)*1m}
.param bl_b0={vdd-max(0,-stress_split_b)*1m} blb_b0={vdd-max(0,stress_split_b)*1m}
.param bl_b1={vdd-max(0,-test_split_b)*1m} blb_b1={vdd-max(0,test_split_b)*1m}
vbl_a bl_src_a 0 pwl(0 {vdd}
+ {ts0+tsource} {vdd} {ts0+tsource+tramp} {bl_a0} {ts0+tprecharge} {bl_a0} {ts0+tprecharge+edge} {vdd}
+ {ts1+tsource} {vdd} {ts1+tsource+tramp} {bl_a1} {ts1+tprecharge} {bl_a1} {ts1+tprecharge+edge} {vdd})
vblb_a blb_src_a 0 pwl(0 {vdd}
+ {ts0+tsource} {vdd} {ts0+tsource+tramp} {blb_a0} {ts0+tprecharge} {blb_a0} {ts0+tprecharge+edge} {vdd}
+ {ts1+tsource} {vdd} {ts1+tsource+tramp} {blb_a1} {ts1+tprecharge} {blb_a1} {ts1+tprecharge+edge} {vdd})
vbl_b bl_src_b 0 pwl(0 {vdd}
+ {ts0+tsource} {vdd} {ts0+tsource+tramp} {bl_b0} {ts0+tprecharge} {bl_b0} {ts0+tprecharge+edge} {vdd}
+ {ts1+tsource} {vdd} {ts1+tsource+tramp} {bl_b1} {ts1+tprecharge} {bl_b1} {ts1+tprecharge+edge} {vdd})
vblb_b blb_src_b 0 pwl(0 {vdd}
+ {ts0+tsource} {vdd} {ts0+tsource+tramp} {blb_b0} {ts0+tprecharge} {blb_b0} {ts0+tprecharge+edge} {vdd}
+ {ts1+tsource} {vdd} {ts1+tsource+tramp} {blb_b1} {ts1+tprecharge} {blb_b1} {ts1+tprecharge+edge} {vdd})

* data lines: 2 kOhm into 100 fF
rdl_a bl_src_a dl_a 2k
rdlb_a blb_src_a dlb_a 2k
cdl_a dl_a 0 100f
cdlb_a dlb_a 0 100f
rdl_b bl_src_b dl_b 2k
rdlb_b blb_src_b dlb_b 2k
cdl_b dl_b 0 100f
cdlb_b dlb_b 0 100f

* comparators: decide while SAE_N is low, Q tracks the winner and holds after release
bout_a out_a 0 v = garble > 0.5 ? 0.45 : (v(sae_n) < 0.45 && 1000*(v(dl_a)-v(dlb_a)) > thr_a ? 0.9 : 0)
boutb_a outb_a 0 v = garble > 0.5 ? 0.45 : (v(sae_n) < 0.45 && 1000*(v(dl_a)-v(dlb_a)) < thr_a ? 0.9 : 0)
bq_a 0 q_a i = v(sae_n) < 0.45 ? 1e-4*((v(out_a) > v(outb_a) ? 0.9 : 0) - v(q_a)) : 0
cq_a q_a 0 10f
rq_a q_a 0 1G
bout_b out_b 0 v = garble > 0.5 ? 0.45 : (v(sae_n) < 0.45 && 1000*(v(dl_b)-v(dlb_b)) > thr_b ? 0.9 : 0)
boutb_b outb_b 0 v = garble > 0.5 ? 0.45 : (v(sae_n) < 0.45 && 1000*(v(dl_b)-v(dlb_b)) < thr_b ? 0.9 : 0)
bq_b 0 q_b i = v(sae_n) < 0.45 ? 1e-4*((v(out_b) > v(outb_b) ? 0.9 : 0) - v(q_b)) : 0
cq_b q_b 0 10f
rq_b q_b 0 1G

.save v(vdd) v(dl_a) v(dlb_a) v(out_a) v(outb_a) v(q_a) v(dl_b) v(dlb_b) v(out_b) v(outb_b) v(q_b)

.include ../../benches/bisect.ctl
.end
