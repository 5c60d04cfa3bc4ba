necpix threshold offset before and after trim, one mismatch sample
.include benches/frontend.sp

* Q1's base and pre_out start near their levels at tt: from the replica's
* nodeset alone, one mismatch sample of thirty found no operating point with
* any stepping method, and with these it solves (Design failures, Operating
* point of a sample after the discriminator's substrate tie)
.nodeset v(xdut.xpreamp.base)=0.70 v(xdut.pre_out)=0.72

* th_global, with th_local tied to it, is the first operating point's level
* plus the move on vmove
.param start=0.75
vth th_dc 0 dc {start}
vmove th_source th_dc pwl(0 0 1u 0)
rthg th_source th_global 10k
rthl th_source th_local 10k

vinj inj_source 0 pwl(0 0 1u 0)

.control
save i(vcal) v(disc_out) v(xdut.pre_out) v(th_global) v(th_source) v(vddd) v(inj) v(sensor)

* The whole search is one transient from one operating point: it stops at
* each hit or time, moves the threshold, the charge or the trim word by
* alter, and resumes. A new operating point at another trim code stopped in
* the replica's npn13G2 on one sample. Each analysis opens a plot of its own,
* so the values carried between analyses are kept as variables.

* injection capacitance for 1 fC
ac lin 1 1meg 1meg
let cinj = abs(imag(i(vcal))) / (2 * pi * 1meg)
let volts = 1f / cinj
set cinj = "$&cinj"
set volts = "$&volts"

* the reference is the typical corner's nominal baseline, and the target the
* nominal trip at code 0
set reference = 0.7245
set target = 0.7255

op
let half = v(vddd) / 2
set base = "$&v(xdut.pre_out)"
set half = "$&half"
set level = "$&v(vddd)"
set origin = "$&v(th_global)"

* trip at code 0: the threshold falls at 10 mV/us from 15 mV above the
* baseline, and the run stops once disc_out fires. A hit kicks pre_out by
* about 10 mV and its baseline returns over some microseconds, so each trip
* is the threshold at the hit less pre_out 40 ns before it, taken over the
* operating point's baseline.
let high = $base + 15m - $origin
let low = $base - 8m - $origin
alter @vmove[pwl] = [ 0 0 0.1u $&high 0.3u $&high 2.6u $&low ]
stop when v(disc_out) gt $half
stop when time = 2.6u
tran 0.2n 60u 0 2n
delete all
meas tran quiet max v(disc_out) from=0.2u to=0.3u
meas tran trip_time when v(disc_out)=$half rise=1 from=0.3u
let t_before = trip_time - 40n
meas tran trip_threshold find v(th_global) when v(disc_out)=$half rise=1 from=0.3u
meas tran trip_pre find v(xdut.pre_out) at=$&t_before
let trip = $base + trip_threshold - trip_pre
set quiet = "$&quiet"
set trip_zero = "$&trip"

* trim search: a positive code raises the threshold that pre_out must reach,
* so it lowers the trip on th_global. From the code that the nominal steps
* predict, step toward the target until the trip passes it, and keep the
* nearest code; each window is placed by the steps measured so far.
set step_up = 0.75m
set step_down = 0.74m
let miss = $trip_zero - $target
if miss gt 0
  let code = floor(miss / $step_up + 0.5)
else
  let code = -floor(-miss / $step_down + 0.5)
end
if code gt 15
  let code = 15
end
if code lt -15
  let code = -15
end
if code eq 0
  let code = 1 - 2 * (miss lt 0)
end
set code = "$&code"
set best_code = 0
set best_trip = $trip_zero
set last_side = 0
set tries = 0
set was4 = 0
set was3 = 0
set was2 = 0
set was1 = 0
set was0 = 0
while $tries lt 5
  let code = $code
  let magnitude = abs(code)
  let sign_level = $level * (code lt 0)
  let bit3 = $level * (floor(magnitude / 8) - 2 * floor(magnitude / 16))
  let bit2 = $level * (floor(magnitude / 4) - 2 * floor(magnitude / 8))
  let bit1 = $level * (floor(magnitude / 2) - 2 * floor(magnitude / 4))
  let bit0 = $level * (magnitude - 2 * floor(magnitude / 2))
  let now = time[length(time) - 1]
  let t_edge = now + 1n
  alter @vtrim4[pwl] = [ 0 $was4 $&now $was4 $&t_edge $&sign_level ]
  alter @vtrim3[pwl] = [ 0 $was3 $&now $was3 $&t_edge $&bit3 ]
  alter @vtrim2[pwl] = [ 0 $was2 $&now $was2 $&t_edge $&bit2 ]
  alter @vtrim1[pwl] = [ 0 $was1 $&now $was1 $&t_edge $&bit1 ]
  alter @vtrim0[pwl] = [ 0 $was0 $&now $was0 $&t_edge $&bit0 ]
  set was4 = "$&sign_level"
  set was3 = "$&bit3"
  set was2 = "$&bit2"
  set was1 = "$&bit1"
  set was0 = "$&bit0"

  * the threshold 5 mV over the expected trip on the present pre_out, which
  * releases the hit, then 10 mV/us down through it
  if code lt 0
    let expected = $trip_zero - code * $step_down
  else
    let expected = $trip_zero - code * $step_up
  end
  * a window that opens with disc_out still high lies under the trip, and
  * moves up 8 mV for another try
  set lift = 0
  set tries_window = 0
  set released = 0
  while $released eq 0
    let now = time[length(time) - 1]
    let move = v(th_source)[length(time) - 1] - $origin
    let shift = v(xdut.pre_out)[length(time) - 1] - $base
    let high = expected + shift + $lift + 5m - $origin
    let low = expected + shift + $lift - 5m - $origin
    let t_high = now + 0.1u
    let t_ramp = now + 0.4u
    let t_low = now + 1.4u
    alter @vmove[pwl] = [ 0 0 $&now $&move $&t_high $&high $&t_ramp $&high $&t_low $&low ]
    set t_ramp = "$&t_ramp"
    set t_low = "$&t_low"
    stop when time = $&t_ramp
    resume
    delete all
    let quiet_code = v(disc_out)[length(time) - 1]
    let tries_window = $tries_window + 1
    set tries_window = "$&tries_window"
    if quiet_code lt $half
      set released = 1
    else
      let lift = $lift + 8m
      set lift = "$&lift"
      if tries_window ge 3
        echo "error: disc_out high before three ramps at code $code"
        set quiet = 1
        set released = 1
      end
    end
  end
  stop when v(disc_out) gt $half
  stop when time = $t_low
  resume
  delete all
  let trip_time = -1
  let trip_threshold = -1
  let trip_pre = -1
  meas tran trip_time when v(disc_out)=$half rise=1 from=$t_ramp
  meas tran trip_threshold find v(th_global) when v(disc_out)=$half rise=1 from=$t_ramp
  let t_before = trip_time - 40n
  meas tran trip_pre find v(xdut.pre_out) at=$&t_before
  let trip = $base + trip_threshold - trip_pre

  let code = $code
  let step = ($trip_zero - trip) / code
  if code lt 0
    set step_down = "$&step"
  else
    set step_up = "$&step"
  end
  let best_trip = $best_trip
  if abs(trip - $target) lt abs(best_trip - $target)
    set best_code = "$&code"
    set best_trip = "$&trip"
  end
  if trip gt $target
    let side = 1
  else
    let side = -1
  end
  let last_side = $last_side
  if (last_side ne 0) and (side ne last_side)
    break
  end
  if (code + side gt 15) or (code + side lt -15)
    break
  end
  set last_side = "$&side"
  let code = code + side
  if code eq 0
    let code = code + side
  end
  set code = "$&code"
  let tries = $tries + 1
  set tries = "$&tries"
end

* gain at pre_out from 1 fC 0.6 us later, with the threshold 6 mV (about
* 0.1 fC) above the trip
let now = time[length(time) - 1]
let move = v(th_source)[length(time) - 1] - $origin
let lift = $trip_zero + 6m - $origin
let t_move = now + 0.1u
let t_pulse = now + 0.6u
let t_end = now + 1.1u
alter @vmove[pwl] = [ 0 0 $&now $&move $&t_move $&lift ]
let t_edge = t_pulse + 0.1n
alter @vinj[pwl] = [ 0 0 $&t_pulse 0 $&t_edge -$volts ]
set t_pulse = "$&t_pulse"
stop when time = $&t_end
resume
delete all
let across = v(inj) - v(sensor)
let t_before = $t_pulse - 10n
let t_after = $t_pulse + 50n
let t_base = $t_pulse - 0.2u
let t_peak = $t_pulse + 0.45u
meas tran across_before find across at=$&t_before
meas tran across_after find across at=$&t_after
meas tran base_gain avg v(xdut.pre_out) from=$&t_base to=$&t_before
meas tran peak max v(xdut.pre_out) from=$t_pulse to=$&t_peak
let q_fc = $cinj * abs(across_after - across_before) * 1e15
let pre_mv_fc = (peak - base_gain) * 1e3 / q_fc
set pre_mv_fc = "$&pre_mv_fc"

* offsets against the fixed reference and the common target, over this
* sample's gain at pre_out
let disc_offset_mv = ($trip_zero - $base) * 1e3
let offset_fc = ($trip_zero - $reference) * 1e3 / $pre_mv_fc
let trimmed_fc = ($best_trip - $target) * 1e3 / $pre_mv_fc
let trim_code = $best_code
let baseline = $base
let pre_mv_fc = $pre_mv_fc
print baseline disc_offset_mv pre_mv_fc trim_code
if $quiet lt $half
  print offset_fc trimmed_fc
else
  echo "error: disc_out high before a threshold ramp"
end
.endc
.end
