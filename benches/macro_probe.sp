* Shared by the whole-macro benches: the macro, its supply, its loads and the trace it writes.

* supply ramp with CLK low
vsup vdd 0 pwl(0 0 10n {vdd})
xmem clk cs we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 bowlatch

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
save v(clk) i(vsup) v(xmem.rsel_n0) v(xmem.rsel_n1) v(xmem.sae_n) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
save v(xmem.out0) v(xmem.outb0) v(xmem.xslice0.dl) v(xmem.xslice0.dlb)
save v(xmem.out1) v(xmem.outb1) v(xmem.xslice1.dl) v(xmem.xslice1.dlb)
save v(xmem.out2) v(xmem.outb2) v(xmem.xslice2.dl) v(xmem.xslice2.dlb)
save v(xmem.out3) v(xmem.outb3) v(xmem.xslice3.dl) v(xmem.xslice3.dlb)
save v(xmem.out4) v(xmem.outb4) v(xmem.xslice4.dl) v(xmem.xslice4.dlb)
save v(xmem.out5) v(xmem.outb5) v(xmem.xslice5.dl) v(xmem.xslice5.dlb)
save v(xmem.out6) v(xmem.outb6) v(xmem.xslice6.dl) v(xmem.xslice6.dlb)
save v(xmem.out7) v(xmem.outb7) v(xmem.xslice7.dl) v(xmem.xslice7.dlb)
run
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
wrdata trace.txt v(clk) i(vsup) rsel_n0 rsel_n1 sae_n v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) out0 outb0 dl0 dlb0 out1 outb1 dl1 dlb1 out2 outb2 dl2 dlb2 out3 outb3 dl3 dlb3 out4 outb4 dl4 dlb4 out5 outb5 dl5 dlb5 out6 outb6 dl6 dlb6 out7 outb7 dl7 dlb7
.endc
