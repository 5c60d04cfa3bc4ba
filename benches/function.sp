necpix whole circuit: hits through power-down, wake-up and arming
.include spice/necpix_analog.sp
.include benches/whole.sp

* threshold parked high until the baseline has settled, then 6 mV above it
* for the gain pulse, then 0.1 fC above it
vth th_source 0 1.1
rthg th_source th_global 10k
rthl th_source th_local 10k

* 2.5 fC powered down, 2.5 fC waking, 1 fC for the gain, 2.5 fC 20 ns before
* arming, then 0.05, 0.2, 1 and 2.5 fC armed. The steps accumulate: a slow
* return would inject the opposite charge, which the sensor bias takes
* microseconds to absorb and which moves the baseline under the threshold.
vshape shape 0 pwl(0 0
+ 1u 0 1.0001u -2.5
+ 6u -2.5 6.0001u -5
+ {t_arm-3u} -5 {t_arm-3u+0.1n} -6
+ {t_arm-20n} -6 {t_arm-20n+0.1n} -8.5
+ {t_arm+2u} -8.5 {t_arm+2u+0.1n} -8.55
+ {t_arm+4u} -8.55 {t_arm+4u+0.1n} -8.75
+ {t_arm+6u} -8.75 {t_arm+6u+0.1n} -9.75
+ {t_arm+8u} -9.75 {t_arm+8u+0.1n} -12.25)

.control
save v(aout) v(hit) v(vddd) v(xdut.disc_out) v(xdut.armed) v(xdut.xanalog.pre_out) i(vcal)

* scale the injection to the capacitance measured on the calibration ramp;
* 4 us before arming set the threshold 6 mV above the baseline, and 1 us
* before arming 0.1 fC above it, from the gain of the pulse between
let t_first = t_arm - 4u
let t_set = t_arm - 1u
let t_stop = t_arm + 10u
stop when time = 0.45u
stop when time = $&t_first
stop when time = $&t_set
tran 5n $&t_stop
meas tran ramp_current avg i(vcal) from=0.1u to=0.4u
let cinj = abs(ramp_current) / 1e6
let volts = 1f / cinj
alter vunit dc = $&volts
resume

let t_first_base = t_first - 0.3u
meas tran first_base avg v(xdut.xanalog.pre_out) from=$&t_first_base to=$&t_first
let first_threshold = first_base + 6m
alter vth dc = $&first_threshold
resume

let t_gain = t_arm - 3u
let t_gain_end = t_arm - 2.5u
let t_base = t_arm - 3.2u
let t_settled = t_set - 0.3u
meas tran base_gain avg v(xdut.xanalog.pre_out) from=$&t_base to=$&t_gain
meas tran peak_gain max v(xdut.xanalog.pre_out) from=$&t_gain to=$&t_gain_end
meas tran baseline avg v(xdut.xanalog.pre_out) from=$&t_settled to=$&t_set
let pre_mv_fc = (peak_gain - base_gain) * 1e3
let threshold = baseline + 0.1 * pre_mv_fc * 1e-3
alter vth dc = $&threshold
resume

meas tran supply avg v(vddd) from=0 to=1u
let half = supply / 2
let n = length(time)
let hit_high = v(hit) gt half
let disc_high = v(xdut.disc_out) gt half
let hit_rise = (hit_high[1,n-1] - hit_high[0,n-2]) gt 0
let later = time[1,n-1]
let pre = v(xdut.xanalog.pre_out)
let pre_above = pre[1,n-1] gt threshold
let errors = 0

* the sequencer arms on time
meas tran armed_at when v(xdut.armed)=$&half rise=1
let arm_error_ns = (armed_at - t_arm) * 1e9
if abs(arm_error_ns) > 13
  let errors = errors + 1
end

* no hit powered down, waking, or from the pulse 20 ns before arming
let early = later lt (t_arm + 1.5u)
let early_hits = floor(mean(hit_rise * early) * (n - 1) + 0.5)
let errors = errors + early_hits

* armed pulses: 0.05 fC gives no hit, the others exactly one uncut hit
let dt = time[1,n-1] - time[0,n-2]
foreach pulse 2 4 6 8
  let start = t_arm + $pulse * 1u
  let window = (later gt start) and (later lt (start + 1.5u))
  let hits = floor(mean(hit_rise * window) * (n - 1) + 0.5)
  let hit_ns = mean(hit_high[1,n-1] * window * dt) * (n - 1) * 1e9
  let disc_ns = mean(disc_high[1,n-1] * window * dt) * (n - 1) * 1e9
  if $pulse = 2
    let errors = errors + hits
  else
    if hits ne 1
      let errors = errors + 1
    else
      if abs(hit_ns - disc_ns) > 2
        let errors = errors + 1
      end
    end
  end
  let above_ns = mean(pre_above * window * dt) * (n - 1) * 1e9
  let peak_over_mv = vecmax((pre[1,n-1] - threshold) * window - (1 - window)) * 1e3
  echo "hits_$pulse = $&hits"
  echo "hit_ns_$pulse = $&hit_ns"
  echo "disc_ns_$pulse = $&disc_ns"
  echo "peak_over_mv_$pulse = $&peak_over_mv"
  echo "above_ns_$pulse = $&above_ns"
end

* back to baseline within 5 mV 1 us after each pulse
foreach start 0 2 4 6 8
  let t_pulse = t_arm - 20n + $start * 1u
  if $start > 0
    let t_pulse = t_arm + $start * 1u
  end
  let t_before = t_pulse - 0.1u
  let t_after = t_pulse + 0.97u
  let before = 0
  let after = 0
  meas tran before avg v(aout) from=$&t_before to=$&t_pulse
  meas tran after find v(aout) at=$&t_after
  let return_mv = (after - before) * 1e3
  if abs(return_mv) > 5
    let errors = errors + 1
  end
  echo "return_mv_$start = $&return_mv"
end

let threshold_mv = (threshold - baseline) * 1e3
print baseline pre_mv_fc threshold_mv arm_error_ns early_hits
print errors
.endc
.end
