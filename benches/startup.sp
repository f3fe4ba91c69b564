* control and timers from a slow supply ramp with CLK and every input low

.param tramp=10u thold=2u
.csparam t_idle={tramp}
.csparam t_stop={tramp+thold}
.csparam supply={vdd}

vsup vdd 0 pwl(0 0 {tramp} {vdd})

* inputs held low through 1 kOhm, each with the 5 fF of wire that the whole-macro benches give it
vlow low 0 0
rclk low clk 1k
rcs low cs 1k
rwe low we 1k
ra0 low a0 1k
ra1 low a1 1k
ra2 low a2 1k
ra3 low a3 1k
ra4 low a4 1k
rd0 low d0 1k
rd1 low d1 1k
rd2 low d2 1k
rd3 low d3 1k
rd4 low d4 1k
rd5 low d5 1k
rd6 low d6 1k
rd7 low d7 1k
rtrim0 low trim0 1k
rtrim1 low trim1 1k
rtrim2 low trim2 1k
cin_clk clk 0 5f
cin_cs cs 0 5f
cin_we we 0 5f
cin_a0 a0 0 5f
cin_a1 a1 0 5f
cin_a2 a2 0 5f
cin_a3 a3 0 5f
cin_a4 a4 0 5f
cin_d0 d0 0 5f
cin_d1 d1 0 5f
cin_d2 d2 0 5f
cin_d3 d3 0 5f
cin_d4 d4 0 5f
cin_d5 d5 0 5f
cin_d6 d6 0 5f
cin_d7 d7 0 5f
cin_trim0 trim0 0 5f
cin_trim1 trim1 0 5f
cin_trim2 trim2 0 5f

* control and timers as the top level wires them
xcontrol clk cs we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 resolved sae write_end
+ pre_n wlen rsel_n0 rsel_n1 wsel0 wsel1 wen sae_n ra0 ra1 ra2 ra3 ra4 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7
+ tq0 tq1 tq2 wlen_early wstart pulse_done vdd 0 control
xsense wlen_early tq0 tq1 tq2 sae pulse_done vdd 0 sense_timer
xwrite wstart write_end vdd 0 write_timer
xdone out0 outb0 out1 outb1 out2 outb2 out3 outb3 out4 outb4 out5 outb5 out6 outb6 out7 outb7 resolved vdd 0 sense_done

* Amplifier outputs, held low by their pre-discharge devices while SAE_N is high. Each pulls
* down through 10 kOhm, about an N3 of the amplifier at 0.9 V.
rout0 out0 0 10k
routb0 outb0 0 10k
rout1 out1 0 10k
routb1 outb1 0 10k
rout2 out2 0 10k
routb2 outb2 0 10k
rout3 out3 0 10k
routb3 outb3 0 10k
rout4 out4 0 10k
routb4 outb4 0 10k
rout5 out5 0 10k
routb5 outb5 0 10k
rout6 out6 0 10k
routb6 outb6 0 10k
rout7 out7 0 10k
routb7 outb7 0 10k

* rows: the decoder on WLEN and RA, each wordline with 16 access gates and its Metal1
xdecoder ra0 ra1 ra2 ra3 ra4 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 vdd 0 row_decoder
.subckt row_load WL VSS
xm1 VSS WL VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 m=1
xc1 WL VSS cap_cmim w=2.3u l=2.3u m=1
.ends row_load
xrow0 wl0 0 row_load
xrow1 wl1 0 row_load
xrow2 wl2 0 row_load
xrow3 wl3 0 row_load
xrow4 wl4 0 row_load
xrow5 wl5 0 row_load
xrow6 wl6 0 row_load
xrow7 wl7 0 row_load
xrow8 wl8 0 row_load
xrow9 wl9 0 row_load
xrow10 wl10 0 row_load
xrow11 wl11 0 row_load
xrow12 wl12 0 row_load
xrow13 wl13 0 row_load
xrow14 wl14 0 row_load
xrow15 wl15 0 row_load
xrow16 wl16 0 row_load
xrow17 wl17 0 row_load
xrow18 wl18 0 row_load
xrow19 wl19 0 row_load
xrow20 wl20 0 row_load
xrow21 wl21 0 row_load
xrow22 wl22 0 row_load
xrow23 wl23 0 row_load
xrow24 wl24 0 row_load
xrow25 wl25 0 row_load
xrow26 wl26 0 row_load
xrow27 wl27 0 row_load
xrow28 wl28 0 row_load
xrow29 wl29 0 row_load
xrow30 wl30 0 row_load
xrow31 wl31 0 row_load

* Eight column slices as the gates that each control line drives, with the top level's 8 fF of wire
xload_pre vdd pre_n vdd vdd sg13_lv_pmos w=52u l=0.13u ng=26 m=1
xload_rsel0 vdd rsel_n0 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=16 m=1
xload_rsel1 vdd rsel_n1 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=16 m=1
xload_wsel0 0 wsel0 0 0 sg13_lv_nmos w=16u l=0.13u ng=16 m=1
xload_wsel1 0 wsel1 0 0 sg13_lv_nmos w=16u l=0.13u ng=16 m=1
xload_wen_p vdd wen vdd vdd sg13_lv_pmos w=8u l=0.13u ng=16 m=1
xload_wen_n 0 wen 0 0 sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xload_sae_p vdd sae_n vdd vdd sg13_lv_pmos w=16u l=0.2u ng=16 m=1
xload_sae_n 0 sae_n 0 0 sg13_lv_nmos w=7.2u l=0.13u ng=24 m=1
cwire_pre_n pre_n 0 8f
cwire_rsel_n0 rsel_n0 0 8f
cwire_rsel_n1 rsel_n1 0 8f
cwire_wsel0 wsel0 0 8f
cwire_wsel1 wsel1 0 8f
cwire_wen wen 0 8f
cwire_sae_n sae_n 0 8f

* write data into each driver's D
.subckt data_load D VDD VSS
xm1 VDD D VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xm2 VSS D VSS VSS sg13_lv_nmos w=2.3u l=0.13u ng=1 m=1
.ends data_load
xdata0 dq0 vdd 0 data_load
xdata1 dq1 vdd 0 data_load
xdata2 dq2 vdd 0 data_load
xdata3 dq3 vdd 0 data_load
xdata4 dq4 vdd 0 data_load
xdata5 dq5 vdd 0 data_load
xdata6 dq6 vdd 0 data_load
xdata7 dq7 vdd 0 data_load

.include ../spice/control.sp
.include ../spice/sense_timer.sp
.include ../spice/write_timer.sp
.include ../spice/row_decoder.sp

.include idle_check.ctl
.end
