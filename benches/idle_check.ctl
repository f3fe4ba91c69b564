* Idle check after the supply ramp, included by the start-up bench and its stand-in deck.
.control
set num_threads=1
save v(vdd) v(pre_n) v(wlen) v(sae_n) v(wen) v(wsel0) v(wsel1)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(wl16) v(wl17) v(wl18) v(wl19) v(wl20) v(wl21) v(wl22) v(wl23)
+ v(wl24) v(wl25) v(wl26) v(wl27) v(wl28) v(wl29) v(wl30) v(wl31)
* Steps of at most 5 ns. With the default limit the slow corner's ramp stopped with 'timestep
* too small' at CS at 0.54 V, a failure that any one-device change in the control moved away.
tran 10n $&t_stop 0 5n

* the supply must have reached its level, or no signal below means anything
let reached = -1
meas tran reached min v(vdd) from=$&t_idle to=$&t_stop
if reached < 0.99 * supply
  echo "startup bench: the supply reads $&reached V after the ramp"
  quit 1
end

* Every idle signal is judged over the whole hold after the ramp. A failed measure keeps
* its starting value, which counts as wrong.
let wrong = 0
foreach node pre_n wlen wen wsel0 wsel1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31
  let highest = 1e3
  meas tran highest max v($node) from=$&t_idle to=$&t_stop
  if highest > 0.1 * supply
    let wrong = wrong + 1
    echo "not idle: $node reaches $&highest V, expected low"
  end
end
let lowest = -1e3
meas tran lowest min v(sae_n) from=$&t_idle to=$&t_stop
if lowest < 0.9 * supply
  let wrong = wrong + 1
  echo "not idle: sae_n falls to $&lowest V, expected high"
end
echo "wrong_idle = $&wrong"
.endc
