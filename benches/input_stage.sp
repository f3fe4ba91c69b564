* Input stage of the macro: the control with the blocks it drives, for setup and hold

xcontrol clk cs we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 resolved sae write_end
+ pre_n wlen rsel_n0 rsel_n1 wsel0 wsel1 wen sae_n ra0 ra1 ra2 ra3 ra4 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7
+ tq0 tq1 tq2 wlen_early wstart pulse_done vdd 0 control
xsense wlen_early tq0 tq1 tq2 sae pulse_done vdd 0 sense_timer
xwrite wstart write_end vdd 0 write_timer
xdecoder ra0 ra1 ra2 ra3 ra4 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 vdd 0 row_decoder

* write drivers, the data registers' load in the slices
xdriver0 dq0 wen wd0 wdb0 vdd 0 write_driver
xdriver1 dq1 wen wd1 wdb1 vdd 0 write_driver
xdriver2 dq2 wen wd2 wdb2 vdd 0 write_driver
xdriver3 dq3 wen wd3 wdb3 vdd 0 write_driver
xdriver4 dq4 wen wd4 wdb4 vdd 0 write_driver
xdriver5 dq5 wen wd5 wdb5 vdd 0 write_driver
xdriver6 dq6 wen wd6 wdb6 vdd 0 write_driver
xdriver7 dq7 wen wd7 wdb7 vdd 0 write_driver

* Every amplifier resolves one inverter after SAE_N falls, so reads end as they do in the macro
* without the array and slices.
xresolve sae_n resolved_out vdd 0 ctl_inv
xdone resolved_out 0 resolved_out 0 resolved_out 0 resolved_out 0 resolved_out 0 resolved_out 0
+ resolved_out 0 resolved_out 0 resolved vdd 0 sense_done

* control lines with the eight slices' gates and the wire, estimated
cpre_n pre_n 0 40f
crsel_n0 rsel_n0 0 75f
crsel_n1 rsel_n1 0 75f
cwsel0 wsel0 0 30f
cwsel1 wsel1 0 30f
cwen wen 0 30f
csae_n sae_n 0 50f
