necpix equivalent noise charge
.include benches/frontend.sp

.param vstep=0.2 threshold=1.1 leakage=1n

* threshold at its operating point, th_local tied to it
vth th_source 0 pwl(0 {threshold} 1u {threshold})
rthg th_source th_global 10k
rthl th_source th_local 10k

* 1 fC for the gain, and the noise input
vinj inj_source 0 pwl(0 0 1u 0 1.0001u {-vstep}) ac 1

* The leakage source of the sensor is silent in .noise. Its shot noise 2qI is
* the thermal current noise 4kT/R of rshot, which sits at 0 V and carries no
* current, copied into the sensor node by fshot with a gain whose square turns
* 4kT/R into 2qI at the simulated temperature.
vshot shot 0 0
rshot shot shot_return 1meg
vshot_return shot_return 0 0
fshot sensor 0 vshot_return {sqrt(2 * 1.602176634e-19 * leakage * 1meg / (4 * 1.380649e-23 * (temper + 273.15)))}

.control
* one save list for both transients; the deck never resets, and each transient
* starts with the threshold at the first operating point's level and moves it in
* 100 ns, because a new operating point at the moved threshold could fail to solve
save i(vcal) v(aout) v(xdut.pre_out) v(th_global) v(inj) v(sensor)

* step scaled to the injection capacitance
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
set threshold = "$&threshold"

* gain at aout with the threshold 0.1 fC above the baseline
alter @vth[pwl] = [ 0 $start 0.1u $threshold ]
tran 0.2n 2.5u
let across = v(inj) - v(sensor)
meas tran across_before find across at=0.99u
meas tran across_after find across at=1.05u
meas tran base_aout avg v(aout) from=0.8u to=0.99u
meas tran base_pre avg v(xdut.pre_out) from=0.8u to=0.99u
meas tran threshold_volts find v(th_global) at=0.99u
meas tran peak_aout max v(aout) from=1u to=2u
let q_fc = $cinj * abs(across_after - across_before) * 1e15
let gain_mv_fc = (peak_aout - base_aout) * 1e3 / q_fc
let threshold_mv = (threshold_volts - base_pre) * 1e3
print q_fc threshold_mv gain_mv_fc
set gain = "$&gain_mv_fc"

* output noise over 1 kHz to 10 GHz at the same operating point; transient
* devices are silent, so this is an estimate from the small-signal noise. A
* save list would keep the noise vectors out, so it is cleared, and each noise
* run leaves its integrated plot current.
delete all
alter @vth[pwl] = [ 0 $threshold 1u $threshold ]
noise v(aout) vinj dec 20 1k 10g
let vnoise_uv = onoise_total * 1e6
setplot previous
wrdata noise_density.txt onoise_spectrum
setplot next
let enc_e = onoise_total / ($gain * 1e-3 * 1.602176634e-4)
print vnoise_uv
set enc = "$&enc_e"

* the same without the leakage's shot noise, for its share
alter fshot gain = 0
noise v(aout) vinj dec 20 1k 10g
let enc_without_shot_e = onoise_total / ($gain * 1e-3 * 1.602176634e-4)
let enc_e = $enc
let enc_shot_e = sqrt(enc_e^2 - enc_without_shot_e^2)
print enc_without_shot_e enc_shot_e
print enc_e
.endc
.end
