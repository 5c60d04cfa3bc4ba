necpix charge gain at 1 fC
.include benches/frontend.sp

.param vstep=0.2 threshold=1.1

* threshold at its operating point, th_local tied to it
vth th_source 0 pwl(0 {threshold} 1u {threshold})
rthg th_source th_global 10k
rthl th_source th_local 10k

* 1 fC through the injection capacitor from 50 ohm with a 100 ps edge
vinj inj_source 0 pwl(0 0 1u 0 1.0001u {-vstep})

.control
* one save list for every pass; the deck never resets, because a reset
* throws away the operating point that the next transient starts from
save i(vcal) v(aout) v(xdut.pre_out) v(disc_out) v(th_global) v(vddd) v(inj) v(sensor)

* scale the step to this corner's injection capacitance; the charge printed is
* that capacitance times the step across it, the integral of its current
ac lin 1 1meg 1meg
let cinj = abs(imag(i(vcal))) / (2 * pi * 1meg)
let step = 1f / cinj
set cinj = "$&cinj"
alter @vinj[pwl] = [ 0 0 1u 0 1.0001u -$&step ]

* calibration pulse with the threshold 6 mV (about 0.1 fC) above the baseline
op
let first = v(xdut.pre_out) + 6m
let start = v(th_global)
set start = "$&start"
alter @vth[pwl] = [ 0 $start 0.1u $&first ]
tran 0.2n 1.3u
let across = v(inj) - v(sensor)
meas tran first_before find across at=0.99u
meas tran first_after find across at=1.05u
meas tran base_first avg v(xdut.pre_out) from=0.8u to=0.99u
meas tran peak_first max v(xdut.pre_out) from=1u to=1.3u
let first_mv_fc = (peak_first - base_first) * 1e3 / ($cinj * abs(first_after - first_before) * 1e15)
let threshold = base_first + 0.1 * first_mv_fc * 1e-3
set first_mv_fc = "$&first_mv_fc"

* measured pulse with the threshold 0.1 fC above the baseline
alter @vth[pwl] = [ 0 $start 0.1u $&threshold ]
tran 0.2n 2.5u
meas tran supply find v(vddd) at=0.5u
let half = supply / 2
let across = v(inj) - v(sensor)
meas tran across_before find across at=0.99u
meas tran across_after find across at=1.05u
meas tran base_early avg v(aout) from=0.2u to=0.4u
meas tran base_aout avg v(aout) from=0.8u to=0.99u
meas tran base_pre avg v(xdut.pre_out) from=0.8u to=0.99u
meas tran threshold_volts find v(th_global) at=0.99u
meas tran peak_aout max v(aout) from=1u to=2u
meas tran peak_pre max v(xdut.pre_out) from=1u to=2u
meas tran disc_time trig v(disc_out) val=$&half rise=1 from=1u targ v(disc_out) val=$&half fall=1 from=1u

let cinj_ff = $cinj * 1e15
let q_fc = $cinj * abs(across_after - across_before) * 1e15
let drift_mv = (base_aout - base_early) * 1e3
let threshold_mv = (threshold_volts - base_pre) * 1e3
let pre_peak_mv = (peak_pre - base_pre) * 1e3
let aout_peak_mv = (peak_aout - base_aout) * 1e3
let first_mv_fc = $first_mv_fc
let pre_mv_fc = pre_peak_mv / q_fc
let gain_mv_fc = aout_peak_mv / q_fc
let disc_ns = disc_time * 1e9
print cinj_ff q_fc drift_mv base_pre base_aout threshold_mv disc_ns
print first_mv_fc pre_peak_mv aout_peak_mv pre_mv_fc
print gain_mv_fc
.endc
.end
