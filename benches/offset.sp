* sense amplifier offset, body-biased and tied wells, one mismatch draw

* offset_mv and offset_tied_mv are the split V(DL) - V(DLB) in mV at which the read
* flips: above it the amplifier reads 1 (OUT high), below it 0

.param vdd=0.9
.param stress_split_a=-70 test_split_a=0 stress_split_b=-70 test_split_b=0

* phase timing: stress phase, then test phase, each from its PRE_N rise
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

* control sources with 100 ps edges, each pin through its own 1 kOhm
vpre pre_src 0 pwl(0 0
+ {ts0} 0 {ts0+edge} {vdd} {ts0+tprecharge} {vdd} {ts0+tprecharge+edge} 0
+ {ts1} 0 {ts1+edge} {vdd} {ts1+tprecharge} {vdd} {ts1+tprecharge+edge} 0)
vrsel rsel_src 0 pwl(0 {vdd}
+ {ts0+tsel} {vdd} {ts0+tsel+edge} 0 {ts0+trelease} 0 {ts0+trelease+edge} {vdd}
+ {ts1+tsel} {vdd} {ts1+tsel+edge} 0 {ts1+trelease} 0 {ts1+trelease+edge} {vdd})
vsae sae_src 0 pwl(0 {vdd}
+ {ts0+tsae} {vdd} {ts0+tsae+edge} 0 {ts0+trelease} 0 {ts0+trelease+edge} {vdd}
+ {ts1+tsae} {vdd} {ts1+tsae+edge} 0 {ts1+trelease} 0 {ts1+trelease+edge} {vdd})

* bitline sources through 2 kOhm: the low side of each phase sits |split| below VDD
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

* body-biased amplifier
rpre_a pre_src pre_n_a 1k
rrsel_a rsel_src rsel_n0_a 1k
rsae_a sae_src sae_n_a 1k
rrsel1_a vdd rsel_n1_a 1k
rwsel0_a wsel0_a 0 1k
rwsel1_a wsel1_a 0 1k
rwd_a vdd wd_a 5k
rwdb_a vdd wdb_a 5k
rbl_a bl_src_a bl0_a 2k
rblb_a blb_src_a blb0_a 2k
xpre0_a bl0_a blb0_a pre_n_a vdd precharge
xpre1_a bl1_a blb1_a pre_n_a vdd precharge
xmux_a bl0_a blb0_a bl1_a blb1_a dl_a dlb_a wd_a wdb_a rsel_n0_a rsel_n1_a wsel0_a wsel1_a pre_n_a vdd 0 column_mux
xsa_a dl_a dlb_a out_a outb_a sae_n_a 0 sense_amp
xlatch_a out_a outb_a q_a vdd 0 output_latch
* bitline wire and 16 cells, ideal estimate
cbl0_a bl0_a 0 20f
cblb0_a blb0_a 0 20f
cbl1_a bl1_a 0 20f
cblb1_a blb1_a 0 20f
cq_a q_a 0 10f

* tied-well amplifier
rpre_b pre_src pre_n_b 1k
rrsel_b rsel_src rsel_n0_b 1k
rsae_b sae_src sae_n_b 1k
rrsel1_b vdd rsel_n1_b 1k
rwsel0_b wsel0_b 0 1k
rwsel1_b wsel1_b 0 1k
rwd_b vdd wd_b 5k
rwdb_b vdd wdb_b 5k
rbl_b bl_src_b bl0_b 2k
rblb_b blb_src_b blb0_b 2k
xpre0_b bl0_b blb0_b pre_n_b vdd precharge
xpre1_b bl1_b blb1_b pre_n_b vdd precharge
xmux_b bl0_b blb0_b bl1_b blb1_b dl_b dlb_b wd_b wdb_b rsel_n0_b rsel_n1_b wsel0_b wsel1_b pre_n_b vdd 0 column_mux
xsa_b dl_b dlb_b out_b outb_b sae_n_b vdd 0 sense_amp_tied
xlatch_b out_b outb_b q_b vdd 0 output_latch
* bitline wire and 16 cells, ideal estimate
cbl0_b bl0_b 0 20f
cblb0_b blb0_b 0 20f
cbl1_b bl1_b 0 20f
cblb1_b blb1_b 0 20f
cq_b q_b 0 10f

.save v(vdd) v(dl_a) v(dlb_a) v(out_a) v(outb_a) v(q_a) v(dl_b) v(dlb_b) v(out_b) v(outb_b) v(q_b)

.include bisect.ctl
.end
