* Front end of the model's generator: start-up at reltol 1e-5 as in macro_probe.sp, then the read.
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(xmem.wl31) v(xmem.wlen_early) v(xmem.xcontrol.active) v(xmem.sae)
option reltol=1e-5
stop when time > 50n
run
delete all
option reltol=$&access_reltol
resume
rusage totiter traniter tranpoints trantime
wrdata front.txt v(clk) v(xmem.wl31) v(xmem.wlen_early) v(xmem.xcontrol.active) v(xmem.sae)
.endc
