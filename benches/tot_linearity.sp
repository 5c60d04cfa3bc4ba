necpix time over threshold, 1 to 4 fC and 10 fC
.include benches/frontend.sp

* volts of step for each femtocoulomb
.param unit=0.2

* threshold at its operating point, th_local tied to it
vth th_source 0 1.1
rthg th_source th_global 10k
rthl th_source th_local 10k

* 1 fC to calibrate the threshold, then 1 2 3 4 and 10 fC, 2.5 us apart; the
* steps add up, because a step back would inject the opposite charge
vinj inj_source 0 pwl(0 0
+ 1u 0 1.0001u {-1*unit}
+ 3u {-1*unit} 3.0001u {-2*unit}
+ 5.5u {-2*unit} 5.5001u {-4*unit}
+ 8u {-4*unit} 8.0001u {-7*unit}
+ 10.5u {-7*unit} 10.5001u {-11*unit}
+ 13u {-11*unit} 13.0001u {-21*unit})

.control
save i(vcal)

* scale the steps to the injection capacitance
ac lin 1 1meg 1meg
let cinj = abs(imag(i(vcal))) / (2 * pi * 1meg)
set cinj = "$&cinj"
let volts = 1f / cinj
alterparam unit = $&volts
reset
save v(xdut.pre_out) v(th_global) v(inj) v(sensor)

* calibration pulse with the threshold 6 mV above the baseline; at 2 us the
* threshold moves to 0.1 fC above it from that pulse's gain
op
let first = v(xdut.pre_out) + 6m
alter vth dc = $&first
stop when time = 2u
tran 0.2n 15u 0 2n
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

let across = v(inj) - v(sensor)
meas tran threshold_volts find v(th_global) at=2.9u
let threshold_mv = (threshold_volts - baseline) * 1e3

* charge and time over the threshold at pre_out of each pulse
let count = 5
let charge = vector(count)
let tot = vector(count)
let k = 0
while k < count
  let start = 3u + 2.5u * k
  let t_before = start - 10n
  let t_after = start + 50n
  let t_end = start + 2u
  let across_before = 0
  let across_after = 0
  let over = -1
  meas tran across_before find across at=$&t_before
  meas tran across_after find across at=$&t_after
  meas tran over trig v(xdut.pre_out) val=$&threshold rise=1 from=$&start targ v(xdut.pre_out) val=$&threshold fall=1 from=$&start
  let charge[k] = $cinj * abs(across_after - across_before) * 1e15
  let tot[k] = over * 1e9
  let k = k + 1
end
let k = 0
foreach label q1 q2 q3 q4 q10
  let q = charge[k]
  let t = tot[k]
  echo "charge_fc_$label = $&q"
  echo "tot_ns_$label = $&t"
  let k = k + 1
end

* least-squares line over 1 to 4 fC; largest departure over the time at 4 fC
let n = 4
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 0
while k < n
  let sx = sx + charge[k]
  let sy = sy + tot[k]
  let sxx = sxx + charge[k] * charge[k]
  let sxy = sxy + charge[k] * tot[k]
  let k = k + 1
end
let slope_ns_fc = (n * sxy - sx * sy) / (n * sxx - sx * sx)
let offset_ns = (sy - slope_ns_fc * sx) / n
let worst = 0
let k = 0
while k < n
  let deviation = abs(tot[k] - slope_ns_fc * charge[k] - offset_ns)
  if deviation > worst
    let worst = deviation
  end
  let k = k + 1
end
let tot_nonlinearity_pct = 100 * worst / tot[n - 1]

print first_mv_fc threshold_mv slope_ns_fc offset_ns
print tot_nonlinearity_pct
.endc
.end
