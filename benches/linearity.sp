necpix peak-amplitude linearity, 0.2 to 4 fC
.include benches/frontend.sp

* volts of step for each femtocoulomb
.param unit=0.2

* threshold parked high
vth th_source 0 1.1
rthg th_source th_global 10k
rthl th_source th_local 10k

* 0.2 0.5 1 1.5 2 2.5 3 4 fC, 2.5 us apart; the steps accumulate, because a
* slow return would inject the opposite charge into the sensor bias
vinj inj_source 0 pwl(0 0
+ 1u 0 1.0001u {-0.2*unit}
+ 3.5u {-0.2*unit} 3.5001u {-0.7*unit}
+ 6u {-0.7*unit} 6.0001u {-1.7*unit}
+ 8.5u {-1.7*unit} 8.5001u {-3.2*unit}
+ 11u {-3.2*unit} 11.0001u {-5.2*unit}
+ 13.5u {-5.2*unit} 13.5001u {-7.7*unit}
+ 16u {-7.7*unit} 16.0001u {-10.7*unit}
+ 18.5u {-10.7*unit} 18.5001u {-14.7*unit})

.control
save v(aout) v(xdut.pre_out) v(inj) v(sensor) i(vcal)

ac lin 1 1meg 1meg
let cinj = abs(imag(i(vcal))) / (2 * pi * 1meg)
let volts = 1f / cinj
alterparam unit = $&volts
reset
tran 0.2n 21u
let across = v(inj) - v(sensor)

* charge and peak of each pulse; the charge is the calibrated capacitance
* times the step across it, which is the integral of its current
let count = 8
let charge = vector(count)
let height = vector(count)
let pre_height = vector(count)
let k = 0
while k < count
  let start = 1u + 2.5u * k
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
  let charge[k] = ac1.cinj * abs(across_after - across_before) * 1e15
  let height[k] = (peak - base) * 1e3
  let pre_height[k] = (peak_pre - base_pre) * 1e3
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

* discharge slope at mid-fall and time over a threshold 0.1 fC above baseline
* at pre_out, for 0.5, 1 and 2.5 fC
let threshold_mv = 0.1 * pre_height[2] / charge[2]
foreach k 1 2 5
  let start = 1u + 2.5u * $k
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
end

print slope_2p5 threshold_mv
print inl_pct inl4_pct
.endc
.end
