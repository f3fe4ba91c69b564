* Offset bisection of one amplifier, included by the offset bench and its stand-in deck.
.control
set num_threads=1

* Two searches in mV, kept in the constants plot. The rising one always follows a read of 0
* and the falling one a read of 1, so that a memory of the last read moves the two thresholds
* apart by twice the hysteresis and leaves their mean in place.
setplot const
foreach x rise fall
  let lo_$x = -60
  let hi_$x = 60
  let ones_$x = 0
  let zeros_$x = 0
  let late_$x = 0
end
let step = 0

repeat 12
  setplot const
  let step = step + 1
  foreach x rise fall
    let trial_$x = (lo_$x + hi_$x) / 2
    let value = trial_$x
    alterparam trial_$x=$&value
  end
  reset
  tran 50p $&t_stop

  * sentinels first, because a failed measure leaves its vector untouched
  let supply = -1e3
  meas tran supply find v(vdd) at=$&t_dec_2
  if supply < 0.5
    echo "offset search failed: no supply reading at step $&step"
    quit 1
  end

  * A read is what Q holds after release. The amplifier's outputs must agree with it before
  * release, except within a fraction of a millivolt of a threshold, where the latch may still
  * be near balance at 0.9 V. Such a late read is counted, and a read of 0 or 1 must never be late.
  foreach phase 1 2 3 4
    let when = t_dec_$phase
    let out_$phase = -1e3
    let outb_$phase = -1e3
    meas tran out_$phase find v(out) at=$&when
    meas tran outb_$phase find v(outb) at=$&when
    let when = t_hold_$phase
    let q_$phase = -1e3
    meas tran q_$phase find v(q) at=$&when
    let high = 0
    if out_$phase > 0.6 * supply & outb_$phase < 0.3 * supply & outb_$phase > -0.2 * supply
      let high = 1
    end
    let low = 0
    if outb_$phase > 0.6 * supply & out_$phase < 0.3 * supply & out_$phase > -0.2 * supply
      let low = 1
    end
    let read_$phase = 0
    if q_$phase > 0.8 * supply & q_$phase < 1.2 * supply & low = 0
      let read_$phase = 1
    end
    if q_$phase < 0.2 * supply & q_$phase > -0.2 * supply & high = 0
      let read_$phase = -1
    end
    let late_$phase = 1 - high - low
    if read_$phase = 0
      echo "offset search failed: no clear read in phase $phase at step $&step"
      quit 1
    end
  end
  if late_1 > 0 | late_3 > 0
    echo "offset search failed: no clear read of 0 or 1 before the trials at step $&step"
    quit 1
  end
  if read_1 > 0 | read_3 < 0
    echo "offset search failed: a read of 0 or 1 before the trials went wrong at step $&step"
    quit 1
  end

  * the data lines must carry the split that the sources apply when the gates close
  let when_rise = t_sae_2
  let when_fall = t_sae_4
  foreach x rise fall
    let when = when_$x
    let dl = -1e3
    let dlb = 1e3
    meas tran dl find v(xslice.dl) at=$&when
    meas tran dlb find v(xslice.dlb) at=$&when
    let applied = 1000 * (dl - dlb)
    let value = const.trial_$x
    if abs(applied - value) > 0.2 + 0.02 * abs(value)
      echo "offset search failed: $&applied mV on the data lines for a $x trial of $&value mV"
      quit 1
    end
  end
  let result_rise = read_2
  let result_fall = read_4
  let slow_rise = late_2
  let slow_fall = late_4
  let rise = const.trial_rise
  let fall = const.trial_fall
  echo "step $&step rising trial $&rise mV read $&read_2, falling trial $&fall mV read $&read_4"

  * narrow each window on its own read
  set tranplot = $curplot
  setplot const
  foreach x rise fall
    let result_$x = {$tranplot}.result_$x
    let late_$x = late_$x + {$tranplot}.slow_$x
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

* both reads must have been seen in each search, or the flip lies outside the window
setplot const
foreach x rise fall
  if ones_$x = 0 | zeros_$x = 0
    echo "offset search failed: the $x search never flipped between -60 mV and 60 mV"
    quit 1
  end
end
let threshold_rise = (lo_rise + hi_rise) / 2
let threshold_fall = (lo_fall + hi_fall) / 2
let offset = (threshold_rise + threshold_fall) / 2
let hysteresis = (threshold_rise - threshold_fall) / 2
echo "threshold_rise_mv = $&threshold_rise"
echo "threshold_fall_mv = $&threshold_fall"
echo "hysteresis_mv = $&hysteresis"
let late = late_rise + late_fall
echo "late_reads = $&late"
echo "offset_mv = $&offset"
.endc
