* Front end of the model's generator: start-up at reltol 1e-5 as in macro_probe.sp, then the reads.
* model/extract.py puts its traces in place of TRACES.
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save TRACES
option reltol=1e-5
stop when time > 50n
run
delete all
option reltol=$&access_reltol
resume
rusage totiter traniter tranpoints trantime
wrdata front.txt TRACES
.endc
