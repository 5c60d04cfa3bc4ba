necpix peak-amplitude linearity, 0.2 to 4 fC
.include benches/frontend.sp

* volts of step for each femtocoulomb
.param unit=0.2

* threshold at its operating point, th_local tied to it
vth th_source 0 1.1
rthg th_source th_global 10k
rthl th_source th_local 10k

* 1 fC to calibrate the threshold, then 0.2 0.5 1 1.5 2 2.5 3 4 fC, 2.5 us
* apart; the steps accumulate, because a slow return would inject the opposite
* charge into the sensor bias
vinj inj_source 0 pwl(0 0
+ 1u 0 1.0001u {-1*unit}
+ 3.5u {-1*unit} 3.5001u {-1.2*unit}
+ 6u {-1.2*unit} 6.0001u {-1.7*unit}
+ 8.5u {-1.7*unit} 8.5001u {-2.7*unit}
+ 11u {-2.7*unit} 11.0001u {-4.2*unit}
+ 13.5u {-4.2*unit} 13.5001u {-6.2*unit}
+ 16u {-6.2*unit} 16.0001u {-8.7*unit}
+ 18.5u {-8.7*unit} 18.5001u {-11.7*unit}
+ 21u {-11.7*unit} 21.0001u {-15.7*unit})

.control
save i(vcal)

* scale the steps to the injection capacitance; reset drops the save list, so
* it is named again after it
ac lin 1 1meg 1meg
let cinj = abs(imag(i(vcal))) / (2 * pi * 1meg)
set cinj = "$&cinj"
let volts = 1f / cinj
alterparam unit = $&volts
reset
save v(aout) v(xdut.pre_out) v(disc_out) v(th_global) v(inj) v(sensor) v(vddd)

* calibration pulse with the threshold 6 mV (about 0.1 fC) above the baseline;
* at 2 us the threshold moves to 0.1 fC above it from that pulse's gain
op
let first = v(xdut.pre_out) + 6m
alter vth dc = $&first
stop when time = 2u
* A tight truncation tolerance keeps each charge's rise on sub-nanosecond
* steps, so the quiet stretches can take 5 ns. The default tolerance with a
* 2 ns largest step moved the 0.2 fC height by 4%.
option trtol=0.02
tran 0.2n 23.5u 0 5n
let across = v(inj) - v(sensor)
meas tran first_before find across at=0.99u
meas tran first_after find across at=1.05u
meas tran base_first avg v(xdut.pre_out) from=0.8u to=0.99u
meas tran peak_first max v(xdut.pre_out) from=1u to=1.9u
let first_mv_fc = (peak_first - base_first) * 1e3 / ($cinj * abs(first_after - first_before) * 1e15)
meas tran baseline avg v(xdut.pre_out) from=1.8u to=1.99u
let threshold = baseline + 0.1 * first_mv_fc * 1e-3
alter vth dc = $&threshold
resume

meas tran supply find v(vddd) at=0.5u
let half = supply / 2
let across = v(inj) - v(sensor)
meas tran threshold_volts find v(th_global) at=3.4u
let threshold_mv = (threshold_volts - baseline) * 1e3

* charge and peak of each pulse; the charge is the calibrated capacitance
* times the step across it, which is the integral of its current
let count = 8
let charge = vector(count)
let height = vector(count)
let pre_height = vector(count)
let delay = vector(count)
let k = 0
while k < count
  let start = 3.5u + 2.5u * k
  let t_base = start - 0.2u
  let t_end = start + 0.9u
  let t_before = start - 10n
  let t_after = start + 50n
  let across_before = 0
  let across_after = 0
  let base = -1
  let peak = -1
  let base_pre = -1
  let peak_pre = -1
  meas tran across_before find across at=$&t_before
  meas tran across_after find across at=$&t_after
  meas tran base avg v(aout) from=$&t_base to=$&start
  meas tran peak max v(aout) from=$&start to=$&t_end
  meas tran base_pre avg v(xdut.pre_out) from=$&t_base to=$&start
  meas tran peak_pre max v(xdut.pre_out) from=$&start to=$&t_end
  let disc_at = -1
  meas tran disc_at when v(disc_out)=$&half rise=1 from=$&start to=$&t_end
  let charge[k] = $cinj * abs(across_after - across_before) * 1e15
  let height[k] = (peak - base) * 1e3
  let pre_height[k] = (peak_pre - base_pre) * 1e3
  let delay[k] = (disc_at - start) * 1e9
  let k = k + 1
end
let k = 0
while k < count
  let q = charge[k]
  let a = height[k]
  let p = pre_height[k]
  echo "charge_fc_$&k = $&q"
  echo "aout_mv_$&k = $&a"
  echo "pre_out_mv_$&k = $&p"
  let d = delay[k]
  echo "disc_delay_ns_$&k = $&d"
  let k = k + 1
end

* least-squares line over the first n pulses; deviation over the top output
let n = 6
while n <= 8
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let k = 0
  while k < n
    let sx = sx + charge[k]
    let sy = sy + height[k]
    let sxx = sxx + charge[k] * charge[k]
    let sxy = sxy + charge[k] * height[k]
    let k = k + 1
  end
  let slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
  let offset = (sy - slope * sx) / n
  let worst = 0
  let k = 0
  while k < n
    let deviation = abs(height[k] - slope * charge[k] - offset)
    if deviation > worst
      let worst = deviation
    end
    let k = k + 1
  end
  let top = slope * charge[n - 1] + offset
  if n = 6
    let inl_pct = 100 * worst / top
    let slope_2p5 = slope
  end
  if n = 8
    let inl4_pct = 100 * worst / top
  end
  let n = n + 2
end

* discharge slope at mid-fall, time of pre_out over the threshold and time of
* disc_out high, for 0.5, 1 and 2.5 fC
let disc_high = v(disc_out) gt half
let points = length(time)
let dt = time[1,points-1] - time[0,points-2]
let later = time[1,points-1]
foreach k 1 2 5
  let start = 3.5u + 2.5u * $k
  let t_base = start - 0.2u
  let t_end = start + 0.9u
  let base_pre = -1
  meas tran base_pre avg v(xdut.pre_out) from=$&t_base to=$&start
  let mid = base_pre + pre_height[$k] * 0.5e-3
  let level = base_pre + threshold_mv * 1e-3
  let t_mid = -1
  let early_mid = 0
  let late_mid = 0
  let tot = -1
  meas tran t_mid when v(xdut.pre_out)=$&mid fall=1 from=$&start to=$&t_end
  let t_early = t_mid - 2n
  let t_late = t_mid + 2n
  meas tran early_mid find v(xdut.pre_out) at=$&t_early
  meas tran late_mid find v(xdut.pre_out) at=$&t_late
  meas tran tot trig v(xdut.pre_out) val=$&level rise=1 from=$&start targ v(xdut.pre_out) val=$&level fall=1 from=$&start
  let slope_mv_ns = (late_mid - early_mid) * 1e3 / 4
  let tot_ns = tot * 1e9
  let window = (later gt start) and (later lt t_end)
  let disc_ns = mean(disc_high[1,points-1] * window * dt) * (points - 1) * 1e9
  if $k = 1
    set label = q0p5
  end
  if $k = 2
    set label = q1
  end
  if $k = 5
    set label = q2p5
  end
  echo "slope_mv_ns_$label = $&slope_mv_ns"
  echo "tot_ns_$label = $&tot_ns"
  echo "disc_ns_$label = $&disc_ns"
end

print first_mv_fc threshold_mv slope_2p5
print inl_pct inl4_pct
.endc
.end
