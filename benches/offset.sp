necpix input-referred threshold offset, one mismatch sample
.include benches/frontend.sp

* th_global, with th_local tied to it, falls at 10 mV/us from 20 mV above the
* sample's baseline through the trip point; vset then lifts it to the
* operating point above the trip for the 1 fC pulses
.param start=0.75 unit=0.2
vramp th_ramp 0 pwl(0 {start+0.02} 0.5u {start+0.02} 4.5u {start-0.02})
vset th_source th_ramp dc 0
rthg th_source th_global 10k
rthl th_source th_local 10k

* 1 fC at 5.5 us for the threshold, 1 fC at 7.5 us for the gain
vinj inj_source 0 pwl(0 0 5.5u 0 5.5001u {-unit} 7.5u {-unit} 7.5001u {-2*unit})

.control
save i(vcal) v(xdut.pre_out)

* start the ramp 20 mV above this sample's own baseline; reset drops the save
* list, so it is named again after it
ac lin 1 1meg 1meg
let cinj = abs(imag(i(vcal))) / (2 * pi * 1meg)
set cinj = "$&cinj"
let volts = 1f / cinj
alterparam unit = $&volts
reset
save v(disc_out) v(th_global) v(xdut.pre_out) v(inj) v(sensor) v(vddd)
op
let base = v(xdut.pre_out)
let ramp_high = base + 0.02
let ramp_low = base - 0.02
alter @vramp[pwl] = [ 0 $&ramp_high 0.5u $&ramp_high 4.5u $&ramp_low ]

* trip from the ramp, then the threshold 6 mV (about 0.1 fC) above it for the
* first pulse and 0.1 fC above it from that pulse's gain for the second
stop when time = 4.6u
stop when time = 6.5u
tran 0.2n 8.5u
meas tran supply find v(vddd) at=0.1u
let half = supply / 2
meas tran baseline avg v(xdut.pre_out) from=0.3u to=0.5u
meas tran trip_time when v(disc_out)=$&half rise=1 from=0.5u to=4.6u
meas tran trip find v(th_global) at=$&trip_time
meas tran ramp_end find v(th_global) at=4.59u
let lift = trip + 6m - ramp_end
alter vset dc = $&lift
resume

let across = v(inj) - v(sensor)
meas tran first_before find across at=5.49u
meas tran first_after find across at=5.55u
meas tran base_first avg v(xdut.pre_out) from=5.2u to=5.5u
meas tran peak_first max v(xdut.pre_out) from=5.5u to=6.4u
let first_mv_fc = (peak_first - base_first) * 1e3 / ($cinj * abs(first_after - first_before) * 1e15)
let lift = trip + 0.1 * first_mv_fc * 1e-3 - ramp_end
alter vset dc = $&lift
resume

let across = v(inj) - v(sensor)
meas tran across_before find across at=7.49u
meas tran across_after find across at=7.55u
meas tran base_gain avg v(xdut.pre_out) from=7.2u to=7.5u
meas tran peak max v(xdut.pre_out) from=7.5u to=8.5u
meas tran threshold_volts find v(th_global) at=7.49u
meas tran disc_time trig v(disc_out) val=$&half rise=1 from=7.5u targ v(disc_out) val=$&half fall=1 from=7.5u

* offset against a fixed reference, the typical corner's nominal baseline, over
* this sample's gain at pre_out
let q_fc = $cinj * abs(across_after - across_before) * 1e15
let pre_mv_fc = (peak - base_gain) * 1e3 / q_fc
let threshold_mv = (threshold_volts - base_gain) * 1e3
let disc_ns = disc_time * 1e9
let disc_offset_mv = (trip - baseline) * 1e3
let offset_fc = (trip - 0.7226) * 1e3 / pre_mv_fc
print first_mv_fc threshold_mv disc_ns
print baseline disc_offset_mv pre_mv_fc
print offset_fc
.endc
.end
