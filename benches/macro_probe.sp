* Shared by the whole-macro benches: the macro, its supply, its loads and the trace it writes.

* Supply ramp with CLK low. The points every 0.25 ns up to 20 ns keep the time step short while
* every latch and delay line in the macro settles, where longer steps ended in 'timestep too
* small' (at 12.2 ns at tt, 0.9 V with points only every 0.5 ns after the ramp).
vsup vdd 0 pwl(
+ 0 0 0.25n {vdd*1/40} 0.5n {vdd*2/40} 0.75n {vdd*3/40} 1n {vdd*4/40} 1.25n {vdd*5/40} 1.5n {vdd*6/40} 1.75n {vdd*7/40}
+ 2n {vdd*8/40} 2.25n {vdd*9/40} 2.5n {vdd*10/40} 2.75n {vdd*11/40} 3n {vdd*12/40} 3.25n {vdd*13/40} 3.5n {vdd*14/40} 3.75n {vdd*15/40}
+ 4n {vdd*16/40} 4.25n {vdd*17/40} 4.5n {vdd*18/40} 4.75n {vdd*19/40} 5n {vdd*20/40} 5.25n {vdd*21/40} 5.5n {vdd*22/40} 5.75n {vdd*23/40}
+ 6n {vdd*24/40} 6.25n {vdd*25/40} 6.5n {vdd*26/40} 6.75n {vdd*27/40} 7n {vdd*28/40} 7.25n {vdd*29/40} 7.5n {vdd*30/40} 7.75n {vdd*31/40}
+ 8n {vdd*32/40} 8.25n {vdd*33/40} 8.5n {vdd*34/40} 8.75n {vdd*35/40} 9n {vdd*36/40} 9.25n {vdd*37/40} 9.5n {vdd*38/40} 9.75n {vdd*39/40}
+ 10n {vdd} 10.25n {vdd} 10.5n {vdd} 10.75n {vdd} 11n {vdd} 11.25n {vdd} 11.5n {vdd} 11.75n {vdd}
+ 12n {vdd} 12.25n {vdd} 12.5n {vdd} 12.75n {vdd} 13n {vdd} 13.25n {vdd} 13.5n {vdd} 13.75n {vdd}
+ 14n {vdd} 14.25n {vdd} 14.5n {vdd} 14.75n {vdd} 15n {vdd} 15.25n {vdd} 15.5n {vdd} 15.75n {vdd}
+ 16n {vdd} 16.25n {vdd} 16.5n {vdd} 16.75n {vdd} 17n {vdd} 17.25n {vdd} 17.5n {vdd} 17.75n {vdd}
+ 18n {vdd} 18.25n {vdd} 18.5n {vdd} 18.75n {vdd} 19n {vdd} 19.25n {vdd} 19.5n {vdd} 19.75n {vdd}
+ 20n {vdd}
+ )
xmem clk cs we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 bowlatch

* A 1 Tohm shunt on every node, for the same reason at ss, 0.9 V, -40 C. It adds about 1 pA
* for each node at VDD to the supply current.
.option rshunt=1e12

* output loads
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(vdd) i(vsup) v(xmem.rsel_n0) v(xmem.rsel_n1) v(xmem.sae_n) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
save v(xmem.out0) v(xmem.outb0) v(xmem.xslice0.dl) v(xmem.xslice0.dlb)
save v(xmem.out1) v(xmem.outb1) v(xmem.xslice1.dl) v(xmem.xslice1.dlb)
save v(xmem.out2) v(xmem.outb2) v(xmem.xslice2.dl) v(xmem.xslice2.dlb)
save v(xmem.out3) v(xmem.outb3) v(xmem.xslice3.dl) v(xmem.xslice3.dlb)
save v(xmem.out4) v(xmem.outb4) v(xmem.xslice4.dl) v(xmem.xslice4.dlb)
save v(xmem.out5) v(xmem.outb5) v(xmem.xslice5.dl) v(xmem.xslice5.dlb)
save v(xmem.out6) v(xmem.outb6) v(xmem.xslice6.dl) v(xmem.xslice6.dlb)
save v(xmem.out7) v(xmem.outb7) v(xmem.xslice7.dl) v(xmem.xslice7.dlb)
* Start-up at reltol 1e-5, then the accesses from 50 ns at the deck's access_reltol, before the
* first access's inputs change at 55 ns. The start-up ended in 'timestep too small' at 1e-4 in
* some decks. Each bench takes the loosest access_reltol whose splits stay within 5% of 1e-4
* (see the simulation cost notes).
option reltol=1e-5
stop when time > 50n
run
delete all
option reltol=$&access_reltol
resume
let rsel_n0 = v(xmem.rsel_n0)
let rsel_n1 = v(xmem.rsel_n1)
let sae_n = v(xmem.sae_n)
let out0 = v(xmem.out0)
let outb0 = v(xmem.outb0)
let dl0 = v(xmem.xslice0.dl)
let dlb0 = v(xmem.xslice0.dlb)
let out1 = v(xmem.out1)
let outb1 = v(xmem.outb1)
let dl1 = v(xmem.xslice1.dl)
let dlb1 = v(xmem.xslice1.dlb)
let out2 = v(xmem.out2)
let outb2 = v(xmem.outb2)
let dl2 = v(xmem.xslice2.dl)
let dlb2 = v(xmem.xslice2.dlb)
let out3 = v(xmem.out3)
let outb3 = v(xmem.outb3)
let dl3 = v(xmem.xslice3.dl)
let dlb3 = v(xmem.xslice3.dlb)
let out4 = v(xmem.out4)
let outb4 = v(xmem.outb4)
let dl4 = v(xmem.xslice4.dl)
let dlb4 = v(xmem.xslice4.dlb)
let out5 = v(xmem.out5)
let outb5 = v(xmem.outb5)
let dl5 = v(xmem.xslice5.dl)
let dlb5 = v(xmem.xslice5.dlb)
let out6 = v(xmem.out6)
let outb6 = v(xmem.outb6)
let dl6 = v(xmem.xslice6.dl)
let dlb6 = v(xmem.xslice6.dlb)
let out7 = v(xmem.out7)
let outb7 = v(xmem.outb7)
let dl7 = v(xmem.xslice7.dl)
let dlb7 = v(xmem.xslice7.dlb)
rusage totiter traniter tranpoints trantime
wrdata trace.txt v(clk) v(vdd) i(vsup) rsel_n0 rsel_n1 sae_n v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) out0 outb0 dl0 dlb0 out1 outb1 dl1 dlb1 out2 outb2 dl2 dlb2 out3 outb3 dl3 dlb3 out4 outb4 dl4 dlb4 out5 outb5 dl5 dlb5 out6 outb6 dl6 dlb6 out7 outb7 dl7 dlb7
.endc
