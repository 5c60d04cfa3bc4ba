necpix recovery from a 50 fC overload
.include benches/frontend.sp

.param vstep=0.2 vbig=2 threshold=1.1 t_test=30u

* threshold at its operating point, th_local tied to it
vth th_source 0 {threshold}
rthg th_source th_global 10k
rthl th_source th_local 10k

* 1 fC at 1 us to calibrate the threshold, 0.2 fC at t_test; the steps add up
vinj inj_source 0 pwl(0 0 1u 0 1.0001u {-vstep} {t_test} {-vstep} {t_test + 0.1n} {-1.2 * vstep})

* overload injector, 25 fF, and its copy for the ac calibration
vbig big_source 0 pwl(0 0 3u 0 3.0001u {-vbig})
rbig big_source inj_big 50
xcbig inj_big sensor cap_cmim w=4u l=4u ; 25 ff, 50 fc from 2 v
vcal_big cal_big 0 dc 0 ac 1
xcbig_cal cal_big 0 cap_cmim w=4u l=4u

.control
save i(vcal) i(vcal_big)

* scale both injections to this corner's capacitances
ac lin 1 1meg 1meg
let cinj = abs(imag(i(vcal))) / (2 * pi * 1meg)
let cbig = abs(imag(i(vcal_big))) / (2 * pi * 1meg)
set cinj = "$&cinj"
set cbig = "$&cbig"
let step = 1f / cinj
let big = 50f / cbig
alterparam vstep = $&step
alterparam vbig = $&big
reset
save v(aout) v(xdut.pre_out) v(disc_buffered) v(vddd) v(inj) v(inj_big) v(sensor)

* first pass without the 0.2 fC pulse: calibration at 1 us, the threshold
* 0.1 fC above the baseline from 2 us, the overload at 3 us
op
let first = v(xdut.pre_out) + 6m
alter vth dc = $&first
stop when time = 2u
tran 0.2n 13u 0 5n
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
* The overload pulls the sensor node down by about 250 mV, and the charge
* through the injector is only complete when that has returned, so it is read
* 200 ns after the step.
let across_big = v(inj_big) - v(sensor)
meas tran big_before find across_big at=2.99u
meas tran big_after find across_big at=3.2u
meas tran base_pre avg v(xdut.pre_out) from=2.7u to=2.99u
meas tran base_aout avg v(aout) from=2.7u to=2.99u
let big_fc = $cbig * abs(big_after - big_before) * 1e15
let errors = 0

* time over threshold at pre_out, and the hits it gives
meas tran over_rise when v(xdut.pre_out)=$&threshold rise=1 from=3u
meas tran over_fall when v(xdut.pre_out)=$&threshold fall=1 from=3u
let tot_us = (over_fall - over_rise) * 1e6
let t_clear = over_fall + 1u
let points = length(time)
let disc_high = v(disc_buffered) gt half
let disc_rise = (disc_high[1,points-1] - disc_high[0,points-2]) gt 0
let later = time[1,points-1]
let after = later gt 3u
let hits = floor(mean(disc_rise * after) * (points - 1) + 0.5)
if hits ne 1
  let errors = errors + 1
end

* undershoot and return of aout within 5 mV of its level before
meas tran low_pre min v(xdut.pre_out) from=$&over_fall to=13u
meas tran low_aout min v(aout) from=$&over_fall to=13u
let undershoot_mv = (low_pre - base_pre) * 1e3
let aout_undershoot_mv = (low_aout - base_aout) * 1e3
let away = (abs(v(aout) - base_aout) gt 5m) and (time gt over_fall)
let recovered_at = vecmax(time * away)
let recovery_us = (recovered_at - over_fall) * 1e6
let pre_away = (abs(v(xdut.pre_out) - base_pre) gt 5m) and (time gt over_fall)
let pre_recovered_at = vecmax(time * pre_away)
let pre_recovery_us = (pre_recovered_at - over_fall) * 1e6
if recovered_at > t_clear
  let errors = errors + 1
end
set threshold = "$&threshold"
set t_clear = "$&t_clear"

* second pass: 0.2 fC at the end of the time over threshold plus 1 us
alterparam threshold = $threshold
alterparam t_test = $t_clear
reset
save v(xdut.pre_out) v(disc_buffered) v(vddd) v(inj) v(sensor)
let t_stop = $t_clear + 1.5u
tran 0.2n $&t_stop 0 5n
meas tran supply find v(vddd) at=0.5u
let half = supply / 2
let t_clear = $t_clear
let t_before = t_clear - 10n
let t_after = t_clear + 50n
let t_window = t_clear + 1u
let across = v(inj) - v(sensor)
meas tran test_before find across at=$&t_before
meas tran test_after find across at=$&t_after
let test_fc = $cinj * abs(test_after - test_before) * 1e15
let test_hit = -1
meas tran test_hit when v(disc_buffered)=$&half rise=1 from=$&t_clear to=$&t_window
let missed = test_hit lt 0
let test_delay_ns = (test_hit - t_clear) * 1e9 * (1 - missed) - missed

* figures of both passes in the first pass's plot
setplot tran1
let errors = errors + tran2.missed
let test_fc = tran2.test_fc
let test_delay_ns = tran2.test_delay_ns
print first_mv_fc big_fc test_fc hits tot_us
print undershoot_mv aout_undershoot_mv recovery_us pre_recovery_us test_delay_ns
print errors
.endc
.end
