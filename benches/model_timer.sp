* sense timer, wordline enable to sense enable at every code, one timer a code

* The eight timers run side by side from one WLEN_EARLY, which replays that edge of the front
* end (timer_stimulus.sp). Each SAE carries copies of the gates that it drives in the control
* (timer_copies.sp). model/extract.py writes both.

.param tstop=8n

vdd vdd 0 {vdd}

* TRIM as the registers hold it, code k on timer k
xtimer0 wlen_early 0 0 0 sae0 pulse_done0 vdd 0 sense_timer
xtimer1 wlen_early vdd 0 0 sae1 pulse_done1 vdd 0 sense_timer
xtimer2 wlen_early 0 vdd 0 sae2 pulse_done2 vdd 0 sense_timer
xtimer3 wlen_early vdd vdd 0 sae3 pulse_done3 vdd 0 sense_timer
xtimer4 wlen_early 0 0 vdd sae4 pulse_done4 vdd 0 sense_timer
xtimer5 wlen_early vdd 0 vdd sae5 pulse_done5 vdd 0 sense_timer
xtimer6 wlen_early 0 vdd vdd sae6 pulse_done6 vdd 0 sense_timer
xtimer7 wlen_early vdd vdd vdd sae7 pulse_done7 vdd 0 sense_timer

.include timer_stimulus.sp
.include timer_copies.sp
.include ../spice/control.sp
.include ../spice/sense_timer.sp

.tran 10p {tstop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata timer.txt v(wlen_early) v(sae0) v(sae1) v(sae2) v(sae3) v(sae4) v(sae5) v(sae6) v(sae7)
.endc

.end
