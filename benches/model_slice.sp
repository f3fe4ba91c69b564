* column slice with its two bitcell columns, one read closed at each code's sense time

* model/extract.py writes the sources timed from the front end and the sense timer
* (slice_stimulus.sp), the control's access state and sense path and the top level's wires
* (slice_copies.sp), columns 0 and 1 of the array (columns.sp), and slices 1 to 7, whose
* bitlines copy slice 0's, so that every control line carries its eight slices.

vdd vdd 0 {vdd}

* read only, with no write in progress
rwe_q we_q 0 1k
rwe_n vdd we_n 1k
rrun_write vdd run_write 1k
rd d 0 1k

* The wordline is a source here, so the timer's earliest end only loads the end state's gate.
rpulse_done vdd pulse_done 1k

.include slice_stimulus.sp
.include slice_copies.sp
.include columns.sp
.include other_slices.sp

* the far row of slice 0's columns, every other row off
xcolumns bl0 blb0 bl1 blb1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl30 wl31 vdd 0 column_pair
xslice0 bl0 blb0 bl1 blb1 rsel_n0 rsel_n1 wsel0 wsel1 pre_n sae_n d wen out0 outb0 vdd 0 column_slice

* output latches, their loads and the completion tree
xlatch0 out0 outb0 q0 vdd 0 output_latch
xlatch1 out1 outb1 q1 vdd 0 output_latch
xlatch2 out2 outb2 q2 vdd 0 output_latch
xlatch3 out3 outb3 q3 vdd 0 output_latch
xlatch4 out4 outb4 q4 vdd 0 output_latch
xlatch5 out5 outb5 q5 vdd 0 output_latch
xlatch6 out6 outb6 q6 vdd 0 output_latch
xlatch7 out7 outb7 q7 vdd 0 output_latch
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
xdone out0 outb0 out1 outb1 out2 outb2 out3 outb3 out4 outb4 out5 outb5 out6 outb6 out7 outb7 resolved vdd 0 sense_done

.include ../spice/control.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(wl30) v(wl31) v(sae) v(sae_n) v(xslice0.dl) v(xslice0.dlb) v(q0) v(rsel_n0) v(rsel_n1) v(pre_n)
run
let wl = v(wl30) + v(wl31)
let dl = v(xslice0.dl)
let dlb = v(xslice0.dlb)
rusage totiter traniter tranpoints trantime
wrdata slice.txt wl v(sae) v(sae_n) dl dlb v(q0) v(rsel_n0) v(rsel_n1) v(pre_n)
.endc

.end
