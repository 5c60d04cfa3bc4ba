necpix input-referred threshold offset, one mismatch sample
.include benches/frontend.sp

* th_global falls slowly through the trip point, then parks high for the
* 1 fC gain pulse; th_local is tied to it
.param start=0.75 unit=0.2
vth th_source 0 pwl(0 {start+0.02} 0.5u {start+0.02} 4.5u {start-0.02} 5u {start-0.02} 5.1u 1.1)
rthg th_source th_global 10k
rthl th_source th_local 10k
vinj inj_source 0 pwl(0 0 6u 0 6.0001u {-unit})

.control
save v(disc_out) v(th_global) v(xdut.pre_out) v(inj) v(sensor) i(vcal)

* start the ramp 20 mV above this sample's own baseline
ac lin 1 1meg 1meg
let cinj = abs(imag(i(vcal))) / (2 * pi * 1meg)
let volts = 1f / cinj
alterparam unit = $&volts
op
let base = v(xdut.pre_out)
alterparam start = $&base
reset

tran 0.2n 7u
let across = v(inj) - v(sensor)
meas tran supply find v(vdda) at=0.1u
let half = supply / 2
meas tran baseline avg v(xdut.pre_out) from=0.3u to=0.5u
meas tran trip_time when v(disc_out)=$&half rise=1 from=0.5u to=4.6u
meas tran trip find v(th_global) at=$&trip_time
meas tran across_before find across at=5.99u
meas tran across_after find across at=6.05u
meas tran peak max v(xdut.pre_out) from=6u to=7u
meas tran base_gain avg v(xdut.pre_out) from=5.7u to=6u

* offset against a fixed reference, the typical corner's nominal baseline, over
* this sample's gain at pre_out
let q_fc = ac1.cinj * abs(across_after - across_before) * 1e15
let pre_mv_fc = (peak - base_gain) * 1e3 / q_fc
let disc_offset_mv = (trip - baseline) * 1e3
let offset_fc = (trip - 0.7177) * 1e3 / pre_mv_fc
print baseline disc_offset_mv pre_mv_fc
print offset_fc
.endc
.end
