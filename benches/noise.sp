necpix equivalent noise charge
.include benches/frontend.sp

.param vstep=0.2

* threshold parked high
vth th_source 0 1.1
rthg th_source th_global 10k
rthl th_source th_local 10k

* 1 fC for the gain, and the noise input
vinj inj_source 0 pwl(0 0 1u 0 1.0001u {-vstep}) ac 1

.control
save v(aout) v(inj) v(sensor) i(vcal)

* gain at aout from a transient, step scaled to the injection capacitance
ac lin 1 1meg 1meg
let cinj = abs(imag(i(vcal))) / (2 * pi * 1meg)
let step = 1f / cinj
alterparam vstep = $&step
reset
tran 0.2n 2.5u
let across = v(inj) - v(sensor)
meas tran across_before find across at=0.99u
meas tran across_after find across at=1.05u
meas tran base_aout avg v(aout) from=0.8u to=0.99u
meas tran peak_aout max v(aout) from=1u to=2u
let q_fc = ac1.cinj * abs(across_after - across_before) * 1e15
let gain_mv_fc = (peak_aout - base_aout) * 1e3 / q_fc
print q_fc gain_mv_fc
set gain = $&gain_mv_fc

* output noise over 1 kHz to 10 GHz; transient devices are silent, so this is
* an estimate from the small-signal noise at the operating point
noise v(aout) vinj dec 20 1k 10g
setplot noise2
let vnoise_uv = onoise_total * 1e6
let electron_fc = 1.602176634e-4
let enc_e = onoise_total / ($gain * 1e-3 * electron_fc)
print vnoise_uv
print enc_e
.endc
.end
