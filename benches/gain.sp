necpix charge gain at 1 fC
.include benches/frontend.sp

.param vstep=0.2

* threshold parked high
vth th_source 0 1.1
rthg th_source th_global 10k
rthl th_source th_local 10k

* 1 fC through the injection capacitor from 50 ohm with a 100 ps edge
vinj inj_source 0 pwl(0 0 1u 0 1.0001u {-vstep})

.control
save v(aout) v(xdut.pre_out) v(inj) v(sensor) i(vcal)

* scale the step to this corner's injection capacitance; the charge printed is
* that capacitance times the step across it, the integral of its current
ac lin 1 1meg 1meg
let cinj = abs(imag(i(vcal))) / (2 * pi * 1meg)
let step = 1f / cinj
alterparam vstep = $&step
reset

tran 0.2n 2.5u
let across = v(inj) - v(sensor)
meas tran across_before find across at=0.99u
meas tran across_after find across at=1.05u
meas tran base_early avg v(aout) from=0.2u to=0.4u
meas tran base_aout avg v(aout) from=0.8u to=0.99u
meas tran base_pre avg v(xdut.pre_out) from=0.8u to=0.99u
meas tran peak_aout max v(aout) from=1u to=2u
meas tran peak_pre max v(xdut.pre_out) from=1u to=2u

let cinj_ff = ac1.cinj * 1e15
let q_fc = ac1.cinj * abs(across_after - across_before) * 1e15
let drift_mv = (base_aout - base_early) * 1e3
let pre_peak_mv = (peak_pre - base_pre) * 1e3
let aout_peak_mv = (peak_aout - base_aout) * 1e3
let pre_mv_fc = pre_peak_mv / q_fc
let gain_mv_fc = aout_peak_mv / q_fc
print cinj_ff q_fc drift_mv base_pre base_aout pre_peak_mv aout_peak_mv pre_mv_fc
print gain_mv_fc
.endc
.end
