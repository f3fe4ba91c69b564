* bitcell read static noise margin, butterfly half-curves for benches/snm_margin.py

* read bias: wordline and both bitlines at the supply
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xcell bl blb wl vdd 0 bitcell

* forcing sources on the storage nets
* The resistor in series with each source is switched between 1 ohm and 1 Tohm with alter,
* so both half-curves come from the same cell and the same mismatch draw.
vforce_q force_q 0 0
rforce_q force_q xcell.q 1
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1e12

.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames

* Q forced, QB read
dc vforce_q 0 $&supply 1m
wrdata snm_curve_q.txt v(xcell.q) v(xcell.qb)

* QB forced, Q read
alter rforce_q 1e12
alter rforce_qb 1
dc vforce_qb 0 $&supply 1m
wrdata snm_curve_qb.txt v(xcell.q) v(xcell.qb)
.endc

.end
