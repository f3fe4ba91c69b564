* Offset search of one amplifier, included by the offset bench and its stand-in deck.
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
end
let slowest = 0
let step = 0
let runs = 0

* Each search stops at a window of 0.12 mV, under 0.04 mV rms of rounding on a sigma of about
* 4 mV, which plain bisection reaches in ten steps. reach is what those ten steps still allow:
* 0.06 mV times two to the power of the steps left, and 61.44 mV before the first.
let resolution = 0.12
let reach = 61.44
let straddle = 0.1
let open = 1

* A search with an expected flip (guess_rise, guess_fall, from the other well tie's run)
* tries the point 0.1 mV either side of it that lies nearer the window's middle. The trial is
* kept within reach - width / 2 of the middle (the projection of the ITP search), so no search
* takes more than ten steps. Without a guess in the window every trial is the middle.
repeat 10
  setplot const
  if open > 0
    let step = step + 1
    foreach x rise fall
      let middle = (lo_$x + hi_$x) / 2
      let trial_$x = middle
      let nearest = 1e9
      foreach side -1 1
        let point = guess_$x + $side * straddle
        if point > lo_$x & point < hi_$x
          if abs(point - middle) < nearest
            let trial_$x = point
            let nearest = abs(point - middle)
          end
        end
      end
      let radius = reach - (hi_$x - lo_$x) / 2
      if trial_$x > middle + radius
        let trial_$x = middle + radius
      end
      if trial_$x < middle - radius
        let trial_$x = middle - radius
      end
      let value = trial_$x
      alterparam trial_$x=$&value
    end
    let reach = reach / 2
  end

  * The sense phase ends when the amplifier has resolved, as in the macro, and must be over by
  * the limit. A step with a read still pending there is run again with every phase longer by
  * 12, 48 and then 156 ns, because near balance at ss and -40 C the latch takes tens of ns. A
  * read pending after the fourth run is a failed read, since no side of the search can take it.
  setplot const
  let extension = 0
  let attempt = 0
  let undecided = open
  repeat 4
    setplot const
    if undecided > 0
      let attempt = attempt + 1
      let runs = runs + 1
      let value = extension
      alterparam extension=$&value
      reset
      tran 50p $&t_stop

      * sentinels first, because a failed measure leaves its vector untouched
      let supply = -1e3
      meas tran supply find v(vdd) at=$&t_sae_2
      if supply < 0.5
        echo "offset search failed: no supply reading at step $&step"
        quit 1
      end
      let half = supply / 2

      * Only measures that cannot fail here, because a failed one prints an error. The phases
      * after a pending read are not looked at, since its access never ended.
      let undecided = 0
      foreach phase 1 2 3 4
        if undecided = 0
          let start = t_start_$phase
          let limit = t_limit_$phase
          let before_$phase = 1e3
          let low_$phase = 1e3
          let peak_$phase = -1e3
          let after_$phase = -1e3
          meas tran before_$phase find v(resolved) at=$&start
          meas tran low_$phase min v(sae_n) from=$&start to=$&limit
          meas tran peak_$phase max v(resolved) from=$&start to=$&limit
          meas tran after_$phase find v(sae_n) at=$&limit
          if before_$phase > half
            echo "offset search failed: RESOLVED high before phase $phase at step $&step"
            quit 1
          end
          if low_$phase > half
            echo "offset search failed: no sense phase in phase $phase at step $&step"
            quit 1
          end
          if peak_$phase < half | after_$phase < half
            let undecided = 1
            echo "step $&step run $&attempt: phase $phase still pending at the limit"
          end
        end
      end
      set tranplot = $curplot
      setplot const
      let undecided = {$tranplot}.undecided
      if undecided > 0
        destroy $tranplot
        let extension = 3 * extension + 12e-9
      end
    end
  end
  setplot const
  if undecided > 0
    echo "offset search failed: read undecided at the limit at step $&step"
    quit 1
  end
  if open > 0
    setplot $tranplot

    * a read is what Q holds after release
    foreach phase 1 2 3 4
      let start = t_start_$phase
      let fire = -1
      let settle = -1
      meas tran fire when v(sae_n)=$&half fall=1 td=$&start
      meas tran settle when v(resolved)=$&half rise=1 td=$&start
      let span_$phase = 1e9 * (settle - fire)
      let when = t_hold_$phase
      let q_$phase = -1e3
      meas tran q_$phase find v(q) at=$&when
      let read_$phase = 0
      if q_$phase > 0.8 * supply & q_$phase < 1.2 * supply
        let read_$phase = 1
      end
      if q_$phase < 0.2 * supply & q_$phase > -0.2 * supply
        let read_$phase = -1
      end
      if read_$phase = 0
        echo "offset search failed: no clear read in phase $phase at step $&step"
        quit 1
      end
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
    let longest = span_2
    if span_4 > span_2
      let longest = span_4
    end
    let rise = const.trial_rise
    let fall = const.trial_fall
    echo "step $&step rising trial $&rise mV read $&read_2, falling trial $&fall mV read $&read_4"

    * narrow each window on its own read
    set tranplot = $curplot
    setplot const
    let longest = {$tranplot}.longest
    if longest > slowest
      let slowest = longest
    end
    let open = 0
    foreach x rise fall
      let result_$x = {$tranplot}.result_$x
      if result_$x > 0
        let hi_$x = trial_$x
        let ones_$x = ones_$x + 1
      else
        let lo_$x = trial_$x
        let zeros_$x = zeros_$x + 1
      end
      if hi_$x - lo_$x > resolution
        let open = 1
      end
    end
    destroy $tranplot
  end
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
echo "slowest_read_ns = $&slowest"
echo "transient_runs = $&runs"
echo "offset_mv = $&offset"
.endc
