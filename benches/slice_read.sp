* column slice reading a 60 mV split held on its data lines, three reads

* Each read holds one bitline 60 mV below VDD through 2 kOhm while the read gate is open,
* closes the gate and fires SAE_N on the held split. Reads alternate +60, -60, +60 mV, so the
* second and third reads each move Q and give the sense delay from SAE_N to Q.

.param split=60m edge=100p tinit=1n tread=8n
.param topen=0.2n tclose=3.0n tfire=3.2n trelease=5.5n tprecharge=6.0n tcheck=7.5n
.param ts1={tinit} ts2={tinit+tread} ts3={tinit+2*tread}

vdd vdd 0 {vdd}

* control as the macro drives it, 100 ps edges through 1 kOhm
vpre pre_src 0 pwl(0 0
+ {ts1} 0 {ts1+edge} {vdd} {ts1+tprecharge} {vdd} {ts1+tprecharge+edge} 0
+ {ts2} 0 {ts2+edge} {vdd} {ts2+tprecharge} {vdd} {ts2+tprecharge+edge} 0
+ {ts3} 0 {ts3+edge} {vdd} {ts3+tprecharge} {vdd} {ts3+tprecharge+edge} 0)
vrsel rsel_src 0 pwl(0 {vdd}
+ {ts1+topen} {vdd} {ts1+topen+edge} 0 {ts1+tclose} 0 {ts1+tclose+edge} {vdd}
+ {ts2+topen} {vdd} {ts2+topen+edge} 0 {ts2+tclose} 0 {ts2+tclose+edge} {vdd}
+ {ts3+topen} {vdd} {ts3+topen+edge} 0 {ts3+tclose} 0 {ts3+tclose+edge} {vdd})
vsae sae_src 0 pwl(0 {vdd}
+ {ts1+tfire} {vdd} {ts1+tfire+edge} 0 {ts1+trelease} 0 {ts1+trelease+edge} {vdd}
+ {ts2+tfire} {vdd} {ts2+tfire+edge} 0 {ts2+trelease} 0 {ts2+trelease+edge} {vdd}
+ {ts3+tfire} {vdd} {ts3+tfire+edge} 0 {ts3+trelease} 0 {ts3+trelease+edge} {vdd})
rpre pre_src pre_n 1k
rrsel0 rsel_src rsel_n0 1k
rsae sae_src sae_n 1k
rrsel1 vdd rsel_n1 1k
rwsel0 wsel0 0 1k
rwsel1 wsel1 0 1k
rwen wen 0 1k
rd d 0 1k

* bitline sources, the low side 60 mV below VDD from the gate opening to the precharge
.param low={vdd-split}
vbl bl_src 0 pwl(0 {vdd}
+ {ts2+topen} {vdd} {ts2+topen+edge} {low} {ts2+tprecharge} {low} {ts2+tprecharge+edge} {vdd})
vblb blb_src 0 pwl(0 {vdd}
+ {ts1+topen} {vdd} {ts1+topen+edge} {low} {ts1+tprecharge} {low} {ts1+tprecharge+edge} {vdd}
+ {ts3+topen} {vdd} {ts3+topen+edge} {low} {ts3+tprecharge} {low} {ts3+tprecharge+edge} {vdd})
rbl bl_src bl0 2k
rblb blb_src blb0 2k
rbl1 vdd bl1 2k
rblb1 vdd blb1 2k

* slice under test, column 0 selected
xslice bl0 blb0 bl1 blb1 rsel_n0 rsel_n1 wsel0 wsel1 pre_n sae_n d wen out outb vdd 0 column_slice

* bitline wire and 16 cells, estimate
cbl0 bl0 0 20f
cblb0 blb0 0 20f
cbl1 bl1 0 20f
cblb1 blb1 0 20f

* Next stage: the output latch's devices, copied from its schematic because an analog
* configuration may hold drawn cells only. Keep them equal to cells/output_latch.sch.
xlatch out outb q vdd 0 latch_copy
cq q 0 10f

.subckt latch_copy OUT OUTB Q VDD VSS
xm1 na outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xm2 ql qbl na vdd sg13_lv_pmos w=0.8u l=0.18u ng=1 m=1
xm3 ql outb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xm4 ql qbl vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xm5 nb out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xm6 qbl ql nb vdd sg13_lv_pmos w=0.8u l=0.18u ng=1 m=1
xm7 qbl out vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xm8 qbl ql vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xm9 q qbl vdd vdd sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
xm10 q qbl vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
.ends latch_copy

.save v(xslice.dl) v(xslice.dlb) v(out) v(outb) v(q) v(sae_n)

.tran 10p {tinit+3*tread}

* split held at each firing
.meas tran split1_mv find par('(v(xslice.dl)-v(xslice.dlb))*1000') when v(sae_n)={vdd/2} fall=1
.meas tran split2_mv find par('(v(xslice.dl)-v(xslice.dlb))*1000') when v(sae_n)={vdd/2} fall=2
.meas tran split3_mv find par('(v(xslice.dl)-v(xslice.dlb))*1000') when v(sae_n)={vdd/2} fall=3

* Q after each read: 1, 0, 1
.meas tran q1 find v(q) at={ts1+tcheck}
.meas tran q2 find v(q) at={ts2+tcheck}
.meas tran q3 find v(q) at={ts3+tcheck}
.meas tran read_errors param='(q1<vdd/2)+(q2>vdd/2)+(q3<vdd/2)'

* SAE_N to Q, falling in the second read and rising in the third
.meas tran fire2 when v(sae_n)={vdd/2} fall=2
.meas tran fire3 when v(sae_n)={vdd/2} fall=3
.meas tran q_fall when v(q)={vdd/2} fall=1 td={ts2}
.meas tran q_rise when v(q)={vdd/2} rise=1 td={ts3}
.meas tran sense_ns param='max(q_fall-fire2, q_rise-fire3)*1e9'

* the amplifier alone, SAE_N to the rising output
.meas tran outb_rise when v(outb)={vdd/2} rise=1 td={ts2}
.meas tran out_rise when v(out)={vdd/2} rise=1 td={ts3}
.meas tran resolve_ns param='max(outb_rise-fire2, out_rise-fire3)*1e9'

.end
