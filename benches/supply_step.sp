necpix vdda steps of 10 mV in 100 ns while armed
.include benches/frontend.sp

.param unit=0.2 supply_step=10m

* up at 3 us and 19 us, back at 11 us and 27 us, each in 100 ns
.csparam supply_low={vdd}
.csparam supply_high={vdd + supply_step}

* threshold at its operating point, th_local tied to it
vth th_source 0 1.1
rthg th_source th_global 10k
rthl th_source th_local 10k

* 1 fC at 1 us to calibrate the threshold, 0.2 fC 300 ns into the third and
* fourth steps; the steps add up
vinj inj_source 0 pwl(0 0
+ 1u 0 1.0001u {-1*unit}
+ 19.3u {-1*unit} 19.3001u {-1.2*unit}
+ 27.3u {-1.2*unit} 27.3001u {-1.4*unit})

.control
save i(vcal)

* scale the steps to the injection capacitance
ac lin 1 1meg 1meg
let cinj = abs(imag(i(vcal))) / (2 * pi * 1meg)
set cinj = "$&cinj"
let volts = 1f / cinj
alterparam unit = $&volts
reset
alter @vdda[pwl] = [ 0 $&supply_low 3u $&supply_low 3.1u $&supply_high 11u $&supply_high 11.1u $&supply_low 19u $&supply_low 19.1u $&supply_high 27u $&supply_high 27.1u $&supply_low ]
save v(xdut.pre_out) v(aout) v(disc_buffered) v(vdda) v(vddd) v(inj) v(sensor)

* calibration pulse with the threshold 6 mV above the baseline; at 2 us the
* threshold moves to 0.1 fC above it from that pulse's gain
op
let first = v(xdut.pre_out) + 6m
alter vth dc = $&first
stop when time = 2u
tran 0.2n 35u 0 5n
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
let threshold_mv = 0.1 * first_mv_fc
let across = v(inj) - v(sensor)
let points = length(time)
let disc_high = v(disc_buffered) gt half
let disc_rise = (disc_high[1,points-1] - disc_high[0,points-2]) gt 0
let later = time[1,points-1]

* each step: hits without charge and the largest rise and dip of pre_out and
* aout from their level before it; 0.2 fC in the third and fourth
let errors = 0
let k = 0
foreach label up down up_charge down_charge
  let start = 3u + 8u * k
  let t_base = start - 0.3u
  let t_end = start + 8u
  let t_test = start + 0.3u
  let t_clear = start + 1.3u
  let base_pre = -1
  let base_aout = -1
  meas tran base_pre avg v(xdut.pre_out) from=$&t_base to=$&start
  meas tran base_aout avg v(aout) from=$&t_base to=$&start
  if k < 2
    let during = (time ge start) and (time lt t_end)
    let moved = (v(xdut.pre_out) - base_pre) * during * 1e3
    let aout_moved = (v(aout) - base_aout) * during * 1e3
    let rise_mv = vecmax(moved)
    let dip_mv = vecmin(moved)
    let aout_rise_mv = vecmax(aout_moved)
    let aout_dip_mv = vecmin(aout_moved)
    let window = (later ge start) and (later lt t_end)
    let hits = floor(mean(disc_rise * window) * (points - 1) + 0.5)
    let errors = errors + hits
    echo "hits_$label = $&hits"
    echo "rise_mv_$label = $&rise_mv"
    echo "dip_mv_$label = $&dip_mv"
    echo "aout_rise_mv_$label = $&aout_rise_mv"
    echo "aout_dip_mv_$label = $&aout_dip_mv"
  else
    let early = (later ge start) and (later lt t_test)
    let window = (later ge t_test) and (later lt t_clear)
    let late = (later ge t_clear) and (later lt t_end)
    let early_hits = floor(mean(disc_rise * early) * (points - 1) + 0.5)
    let hits = floor(mean(disc_rise * window) * (points - 1) + 0.5)
    let late_hits = floor(mean(disc_rise * late) * (points - 1) + 0.5)
    let errors = errors + early_hits + late_hits + abs(hits - 1)
    let t_before = t_test - 10n
    let t_after = t_test + 50n
    let across_before = 0
    let across_after = 0
    let peak = -1
    meas tran across_before find across at=$&t_before
    meas tran across_after find across at=$&t_after
    meas tran peak max v(xdut.pre_out) from=$&t_test to=$&t_clear
    let charge_fc = $cinj * abs(across_after - across_before) * 1e15
    let peak_mv = (peak - base_pre) * 1e3
    echo "hits_$label = $&hits"
    echo "early_hits_$label = $&early_hits"
    echo "late_hits_$label = $&late_hits"
    echo "charge_fc_$label = $&charge_fc"
    echo "peak_mv_$label = $&peak_mv"
  end
  let k = k + 1
end

print first_mv_fc threshold_mv
print errors
.endc
.end
