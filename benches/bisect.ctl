* Offset bisection for two amplifiers, a and b, included by the offset bench and its test deck.
* The deck provides the parameters stress_split_a/b and test_split_a/b (mV of V(DL) - V(DLB)),
* the nodes vdd, dl_x, dlb_x, out_x, outb_x and q_x, and the times t_dec_*, t_hold_*,
* t_sae_test and t_stop as .csparam vectors.
.control
set num_threads=1

* search window in mV, kept in the constants plot
setplot const
foreach x a b
  let lo_$x = -60
  let hi_$x = 60
  let ones_$x = 0
  let zeros_$x = 0
end
let step = 0

repeat 12
  setplot const
  let step = step + 1

  * Each trial follows a stress of the opposite sign, 70 mV beyond it, as in the hysteresis
  * pattern of "Body Biased Sense Amplifier with Auto-Offset Mitigation for Low-Voltage SRAMs",
  * Section VII, so that any memory of the last read works against the trial.
  foreach x a b
    let trial_$x = (lo_$x + hi_$x) / 2
    if trial_$x >= 0
      let stress_$x = -trial_$x - 70
    else
      let stress_$x = 70 - trial_$x
    end
    let value = trial_$x
    alterparam test_split_$x=$&value
    let value = stress_$x
    alterparam stress_split_$x=$&value
  end
  reset
  tran 10p $&t_stop

  * sentinels first, because a failed measure leaves its vector untouched
  let supply = -1e3
  meas tran supply find v(vdd) at=$&t_dec_test
  if supply < 0.5
    echo "offset search failed: no supply reading at step $&step"
    quit 1
  end

  foreach x a b
    foreach phase stress test
      let when = t_dec_$phase
      let out_$phase = -1e3
      let outb_$phase = -1e3
      meas tran out_$phase find v(out_$x) at=$&when
      meas tran outb_$phase find v(outb_$x) at=$&when
      let when = t_hold_$phase
      let q_$phase = -1e3
      meas tran q_$phase find v(q_$x) at=$&when

      * a clear read has one output high, the other low and Q agreeing after release
      let read_$phase = 0
      if out_$phase > 0.6 * supply & outb_$phase < 0.15 * supply & outb_$phase > -0.2 * supply
        if q_$phase > 0.8 * supply & q_$phase < 1.2 * supply
          let read_$phase = 1
        end
      end
      if outb_$phase > 0.6 * supply & out_$phase < 0.15 * supply & out_$phase > -0.2 * supply
        if q_$phase < 0.2 * supply & q_$phase > -0.2 * supply
          let read_$phase = -1
        end
      end
    end

    let value = trial_$x
    let level = stress_$x
    if read_stress = 0 | read_test = 0
      echo "offset search failed: amplifier $x gave no clear read at step $&step, trial $&value mV"
      quit 1
    end
    if read_stress * level < 0
      echo "offset search failed: amplifier $x did not follow the stress of $&level mV at step $&step"
      quit 1
    end

    * the data lines must carry the split that the sources apply
    let when = t_sae_test
    let dl = -1e3
    let dlb = 1e3
    meas tran dl find v(dl_$x) at=$&when
    meas tran dlb find v(dlb_$x) at=$&when
    let applied = 1000 * (dl - dlb)
    if abs(applied - value) > 0.2 + 0.02 * abs(value)
      echo "offset search failed: amplifier $x has $&applied mV on its data lines for a trial of $&value mV"
      quit 1
    end

    let result_$x = read_test
    echo "step $&step amplifier $x trial $&value mV stress $&level mV read $&read_test"
  end

  * narrow each window on its own read
  set tranplot = $curplot
  setplot const
  foreach x a b
    let result_$x = {$tranplot}.result_$x
    if result_$x > 0
      let hi_$x = trial_$x
      let ones_$x = ones_$x + 1
    else
      let lo_$x = trial_$x
      let zeros_$x = zeros_$x + 1
    end
  end
  destroy $tranplot
end

* both reads must have been seen, or the flip lies outside the window
setplot const
foreach x a b
  if ones_$x = 0 | zeros_$x = 0
    echo "offset search failed: amplifier $x never flipped between -60 mV and 60 mV"
    quit 1
  end
  let offset_$x = (lo_$x + hi_$x) / 2
end
echo "offset_mv = $&offset_a"
echo "offset_tied_mv = $&offset_b"
.endc
