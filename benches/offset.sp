necpix threshold offset before and after trim, one mismatch sample
.include benches/frontend.sp

* th_global, with th_local tied to it, is the first operating point's level
* plus the move on vmove, which each transient takes from zero in 0.1 us
.param start=0.75
vth th_dc 0 dc {start}
vmove th_source th_dc pwl(0 0 1u 0)
rthg th_source th_global 10k
rthl th_source th_local 10k

vinj inj_source 0 pwl(0 0 1u 0)

.control
save i(vcal) v(disc_out) v(xdut.pre_out) v(th_global) v(vddd) v(inj) v(sensor)

* Each analysis opens a plot of its own and its vectors stay there, so the
* values carried from one analysis to the next are kept as variables.

* injection capacitance for 1 fC
ac lin 1 1meg 1meg
let cinj = abs(imag(i(vcal))) / (2 * pi * 1meg)
let volts = 1f / cinj
set cinj = "$&cinj"
set volts = "$&volts"

* the reference is the typical corner's nominal baseline, and the target the
* nominal trip at code 0
set reference = 0.7245
set target = 0.7254

op
let half = v(vddd) / 2
set base = "$&v(xdut.pre_out)"
set half = "$&half"
set level = "$&v(vddd)"
set origin = "$&v(th_global)"

* trip at code 0: the threshold falls at 10 mV/us from 15 mV above the
* baseline, and the run stops once disc_out fires
let high = $base + 15m - $origin
let low = $base - 8m - $origin
alter @vmove[pwl] = [ 0 0 0.1u $&high 0.3u $&high 2.6u $&low ]
stop when v(disc_out) gt $half
tran 0.2n 2.6u 0 5n
delete all
meas tran quiet max v(disc_out) from=0.2u to=0.3u
meas tran trip_time when v(disc_out)=$half rise=1 from=0.3u
meas tran trip find v(th_global) at=$&trip_time
set quiet = "$&quiet"
set trip_zero = "$&trip"

* gain at pre_out from 1 fC with the threshold 6 mV (about 0.1 fC) above the trip
let lift = $trip_zero + 6m - $origin
alter @vmove[pwl] = [ 0 0 0.1u $&lift ]
alter @vinj[pwl] = [ 0 0 1u 0 1.0001u -$volts ]
tran 0.2n 1.5u 0 1n
let across = v(inj) - v(sensor)
meas tran across_before find across at=0.99u
meas tran across_after find across at=1.05u
meas tran base_gain avg v(xdut.pre_out) from=0.8u to=0.99u
meas tran peak max v(xdut.pre_out) from=1u to=1.5u
let q_fc = $cinj * abs(across_after - across_before) * 1e15
let pre_mv_fc = (peak - base_gain) * 1e3 / q_fc
set pre_mv_fc = "$&pre_mv_fc"
alter @vinj[pwl] = [ 0 0 1u 0 ]

* trim search: a positive code raises the threshold that pre_out must reach,
* so it lowers the trip on th_global. From the code that the nominal steps
* predict, step toward the target until the trip passes it, and keep the
* nearest code; each window is placed by the steps measured so far.
set step_up = 0.75m
set step_down = 0.75m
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
let tries = 0
while tries lt 5
  let code = $code
  let magnitude = abs(code)
  let sign_level = $level * (code lt 0)
  let bit3 = $level * (floor(magnitude / 8) - 2 * floor(magnitude / 16))
  let bit2 = $level * (floor(magnitude / 4) - 2 * floor(magnitude / 8))
  let bit1 = $level * (floor(magnitude / 2) - 2 * floor(magnitude / 4))
  let bit0 = $level * (magnitude - 2 * floor(magnitude / 2))
  alter vtrim4 dc = $&sign_level
  alter vtrim3 dc = $&bit3
  alter vtrim2 dc = $&bit2
  alter vtrim1 dc = $&bit1
  alter vtrim0 dc = $&bit0
  if code lt 0
    let expected = $trip_zero - code * $step_down
  else
    let expected = $trip_zero - code * $step_up
  end
  let high = expected + 4m - $origin
  let low = expected - 4m - $origin
  alter @vmove[pwl] = [ 0 0 0.1u $&high 0.3u $&high 1.3u $&low ]
  set tries = "$&tries"
  stop when v(disc_out) gt $half
  tran 0.2n 1.3u 0 5n
  delete all
  let tries = $tries
  meas tran trip_time when v(disc_out)=$half rise=1 from=0.3u
  meas tran trip find v(th_global) at=$&trip_time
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
  let tries = tries + 1
end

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
  echo "error: disc_out high before the threshold ramp"
end
.endc
.end
