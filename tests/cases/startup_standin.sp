* idle check on sources with known faults

* bad_pre raises PRE_N 1 us after the ramp, wl_glitch pulses WL7 late in the hold,
* sae_dip pulls SAE_N down for 50 ns and droop leaves the supply short of its level
.param bad_pre=0 wl_glitch=0 sae_dip=0 droop=0
.param vdd=0.9
.param tramp=10u thold=2u
.csparam t_idle={tramp}
.csparam t_stop={tramp+thold}
.csparam supply={vdd}

vsup vdd 0 pwl(0 0 {tramp} {vdd*(1-droop)})
vpre pre_n 0 pwl(0 0 {tramp+1u} 0 {tramp+1u+1n} {bad_pre*vdd})
vwl7 wl7 0 pwl(0 0 {tramp+1.5u} 0 {tramp+1.5u+1n} {wl_glitch*0.5*vdd} {tramp+1.55u} {wl_glitch*0.5*vdd} {tramp+1.55u+1n} 0)
vsae sae_n 0 pwl(0 0 {tramp} {vdd} {tramp+0.5u} {vdd} {tramp+0.5u+1n} {vdd-sae_dip*0.5*vdd} {tramp+0.55u} {vdd-sae_dip*0.5*vdd} {tramp+0.55u+1n} {vdd})
rwlen wlen 0 1k
rwen wen 0 1k
rwsel0 wsel0 0 1k
rwsel1 wsel1 0 1k
rwl0 wl0 0 1k
rwl1 wl1 0 1k
rwl2 wl2 0 1k
rwl3 wl3 0 1k
rwl4 wl4 0 1k
rwl5 wl5 0 1k
rwl6 wl6 0 1k
rwl8 wl8 0 1k
rwl9 wl9 0 1k
rwl10 wl10 0 1k
rwl11 wl11 0 1k
rwl12 wl12 0 1k
rwl13 wl13 0 1k
rwl14 wl14 0 1k
rwl15 wl15 0 1k
rwl16 wl16 0 1k
rwl17 wl17 0 1k
rwl18 wl18 0 1k
rwl19 wl19 0 1k
rwl20 wl20 0 1k
rwl21 wl21 0 1k
rwl22 wl22 0 1k
rwl23 wl23 0 1k
rwl24 wl24 0 1k
rwl25 wl25 0 1k
rwl26 wl26 0 1k
rwl27 wl27 0 1k
rwl28 wl28 0 1k
rwl29 wl29 0 1k
rwl30 wl30 0 1k
rwl31 wl31 0 1k

.include ../../benches/idle_check.ctl
.end
