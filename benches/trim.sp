necpix threshold trim: trip at every code from -15 to +15, and the gain at pre_out
.include benches/frontend.sp

.param threshold=1.1
.csparam vddd_level={vddd}

* threshold: the window's centre, set between codes, plus a sawtooth; the first
* period searches 12 mV either side of the centre, and the later ones, every
* 0.64 us, sit 10 mV over it for 200 ns and fall from +2 to -2 mV at 10 mV/us
vwindow th_source th_ramp dc 0
vramp th_ramp 0 pwl(0 {threshold} 0.1u 15m 0.3u 15m 0.32u 12m 2.72u -12m
+ 2.74u 10m 2.94u 10m 2.96u 2m 3.36u -2m 3.38u 10m) r=2.74u
rthg th_source th_global 10k
rthl th_source th_local 10k

* injection, silent until the gain pulse
vinj inj_source 0 pwl(0 0 0.4u 0 0.4001u 0)

.control
* a dc sweep through the trip fails at the hysteresis fold, and an operating
* point for each code's own transient costs about 1300 newton iterations, so all
* codes share one transient from the first operating point's threshold level; it
* stops at the end of each sawtooth period, alter sets the next code and window
* on dc sources, and resume carries on. a reset would lose the operating point.
save i(vcal) i(vdda) v(vddd) v(xdut.pre_out) v(th_global) v(disc_out) v(inj) v(sensor)

* injection step for 1 fC at this corner's capacitance
ac lin 1 1meg 1meg
let cinj = abs(imag(i(vcal))) / (2 * pi * 1meg)
set cinj = "$&cinj"
let step = 1f / cinj
set step = "$&step"

op
let start_level = v(th_global)
set start_level = "$&start_level"
let base = v(xdut.pre_out)
set base = "$&base"
set high = "$&vddd_level"
let half = vddd_level / 2
set half = "$&half"

* threshold minus pre_out at the trip, by code + 15; kept in the constants,
* which every later plot reads
setplot const
let trips = vector(31) * 0

* code 0 first, 12 mV either side of the baseline, to place the sweep
stop when time = 2.74u
let window = $base
let first = $start_level - window
alter vwindow dc = $&window
alter @vramp[pwl] = [ 0 $&first 0.1u 15m 0.3u 15m 0.32u 12m 2.72u -12m 2.74u 10m 2.94u 10m 2.96u 2m 3.36u -2m 3.38u 10m ]
tran 1n 80u 0 2n
meas tran seed_time when v(disc_out)=$half rise=1 from=0.35u to=2.72u
meas tran seed_threshold find v(th_global) at=$&seed_time
meas tran seed_pre find v(xdut.pre_out) at=$&seed_time
let seed = seed_threshold - seed_pre
set seed = "$&seed"
set period = 1

* step guessed for the first two codes; the trim word leaves code 0 on a
* 1 ns edge at the start of each code's period
set guess = 0.7m
set was_4 = 0
set was_3 = 0
set was_2 = 0
set was_1 = 0
set was_0 = 0

* codes run in order, so that the sign changes only from -1 to 0. That change,
* where the raising side's node jumps from vss to first, and the jump to -15
* kick vbn hardest, so those codes first get a quiet period with the window
* 8 mV above the expected trip
foreach code -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let index = $code + 15
  let magnitude = abs($code)
  let level_4 = $high * ($code lt 0)
  let level_3 = $high * (floor(magnitude / 8) - 2 * floor(magnitude / 16))
  let level_2 = $high * (floor(magnitude / 4) - 2 * floor(magnitude / 8))
  let level_1 = $high * (floor(magnitude / 2) - 2 * floor(magnitude / 4))
  let level_0 = $high * (magnitude - 2 * floor(magnitude / 2))
  let now = 2.74u + ($period - 1) * 0.64u
  let edge = now + 1n
  alter @vtrim4[pwl] = [ 0 $was_4 $&now $was_4 $&edge $&level_4 ]
  alter @vtrim3[pwl] = [ 0 $was_3 $&now $was_3 $&edge $&level_3 ]
  alter @vtrim2[pwl] = [ 0 $was_2 $&now $was_2 $&edge $&level_2 ]
  alter @vtrim1[pwl] = [ 0 $was_1 $&now $was_1 $&edge $&level_1 ]
  alter @vtrim0[pwl] = [ 0 $was_0 $&now $was_0 $&edge $&level_0 ]
  set was_4 = "$&level_4"
  set was_3 = "$&level_3"
  set was_2 = "$&level_2"
  set was_1 = "$&level_1"
  set was_0 = "$&level_0"

  * expected trip from the last two codes
  let centre = $seed + 15 * $guess
  if index eq 1
    let centre = trips[0] - $guess
  end
  if index gt 1
    let previous = index - 1
    let before = index - 2
    let centre = 2 * trips[$&previous] - trips[$&before]
  end

  * values that outlast the pause are kept as variables
  set centre = "$&centre"
  set quiet = 0
  if magnitude eq 0
    set quiet = 1
  end
  if $code eq -15
    set quiet = 1
  end
  set attempt = 1
  while $attempt le 8
    let begin = 2.74u + ($period - 1) * 0.64u
    let ramp_to = begin + 0.62u
    let finish = begin + 0.64u
    let level = v(xdut.pre_out)[length(v(xdut.pre_out)) - 1]
    let window = level + $centre + 8m * $quiet
    alter vwindow dc = $&window
    stop when time = $&finish
    resume
    let period = $period + 1
    set period = "$&period"

    if $quiet eq 1
      set quiet = 0
    else
      * a trip counts only if the output is still low 30 ns into the ramp;
      * otherwise the trip lies above the window
      let ramp_from = begin + 0.25u
      let trip_time = -1
      meas tran early find v(disc_out) at=$&ramp_from
      meas tran trip_time when v(disc_out)=$half rise=1 from=$&ramp_from to=$&ramp_to
      let above = early gt 0.1 * $high
      if above eq 1
        let trip_time = -1
      end
      let attempt = 9
      if trip_time lt 0
        let centre = $centre - 3m + 6m * above
        set centre = "$&centre"
        let attempt = $attempt + 1
        echo code $code missed its window
      end
      set attempt = "$&attempt"
    end
  end

  meas tran trip_threshold find v(th_global) at=$&trip_time
  meas tran trip_pre find v(xdut.pre_out) at=$&trip_time
  let trips[$&index] = trip_threshold - trip_pre
  let trip_mv = (trip_threshold - trip_pre) * 1e3
  echo code $code trip $&trip_mv mV against pre_out
end

* gain at pre_out, 1 fC at code 0 with the threshold 6 mV above the trip
delete all
save i(vcal) i(vdda) v(xdut.pre_out) v(th_global) v(inj) v(sensor)
alter @vtrim4[pwl] = [ 0 0 ]
alter @vtrim3[pwl] = [ 0 0 ]
alter @vtrim2[pwl] = [ 0 0 ]
alter @vtrim1[pwl] = [ 0 0 ]
alter @vtrim0[pwl] = [ 0 0 ]
let armed = $base + trips[15] + 6m
let first = $start_level - armed
alter vwindow dc = $&armed
alter @vramp[pwl] = [ 0 $&first 0.1u 0 0.3u 0 0.32u 0 2.72u 0 2.74u 0 2.94u 0 2.96u 0 3.36u 0 3.38u 0 ]
alter @vinj[pwl] = [ 0 0 0.4u 0 0.4001u -$step ]
tran 0.2n 0.7u 0 1n
let supply_zero = i(vdda)[0]
set supply_zero = "$&supply_zero"
let across = v(inj) - v(sensor)
meas tran across_before find across at=0.39u
meas tran across_after find across at=0.45u
meas tran base_pre avg v(xdut.pre_out) from=0.3u to=0.39u
meas tran peak_pre max v(xdut.pre_out) from=0.4u to=0.7u
let q_fc = $cinj * abs(across_after - across_before) * 1e15
let pre_mv_fc = (peak_pre - base_pre) * 1e3 / q_fc

* threshold at pre_out against the code; a positive code raises it
let thresholds = -trips * 1e3
let steps = thresholds[1,30] - thresholds[0,29]
let mean_step = (thresholds[30] - thresholds[0]) / 30
let step_mv_up = (thresholds[30] - thresholds[15]) / 15
let step_mv_down = (thresholds[15] - thresholds[0]) / 15
let step_largest = vecmax(steps) / mean_step
let step_smallest = vecmin(steps) / mean_step
let trim_up_fc = (thresholds[30] - thresholds[15]) / pre_mv_fc
let trim_down_fc = (thresholds[15] - thresholds[0]) / pre_mv_fc
let trim_range_fc = trim_up_fc
if trim_down_fc lt trim_up_fc
  let trim_range_fc = trim_down_fc
end
print q_fc pre_mv_fc mean_step
print step_mv_up step_mv_down step_largest step_smallest
print trim_up_fc trim_down_fc
print trim_range_fc

* added current at code -15, the larger side, against the gain run's first
* point at code 0; this operating point comes last, as one at the slow corner
* once fell back to a transient operating point
alter @vtrim4[pwl] = [ 0 $&vddd_level ]
alter @vtrim3[pwl] = [ 0 $&vddd_level ]
alter @vtrim2[pwl] = [ 0 $&vddd_level ]
alter @vtrim1[pwl] = [ 0 $&vddd_level ]
alter @vtrim0[pwl] = [ 0 $&vddd_level ]
op
let added_ua = ($supply_zero - i(vdda)) * 1e6
print added_ua
.endc
.end
