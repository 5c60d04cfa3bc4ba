necpix model extraction: pulses on the whole analog circuit
* header.spice and cells.spice are the corner and the cells that signoff writes
* into the run folder, where this deck is run
.include header.spice
.include cells.spice
.include benches/frontend.sp

.param unit=0.2 threshold=1.1

* threshold at its operating point, th_local tied to it
vth th_source 0 pwl(0 {threshold} 1u {threshold})
rthg th_source th_global 10k
rthl th_source th_local 10k

* 1 fC at 1 us for the gain, rise and delay, 0.2 fC at 2.5 us for the rest
* decay and 10 fC at 4 us for the discharge current and the headroom; the
* steps accumulate, because a slow return would inject the opposite charge
* into the sensor bias
vinj inj_source 0 pwl(0 0
+ 1u 0 1.0001u {-1*unit}
+ 2.5u {-1*unit} 2.5001u {-1.2*unit}
+ 4u {-1.2*unit} 4.0001u {-11.2*unit})

.control
save i(vcal) v(xdut.pre_out) v(aout) v(disc_out) v(th_global) v(inj) v(sensor)

* scale the steps to the injection capacitance
ac lin 1 1meg 1meg
let cinj = abs(imag(i(vcal))) / (2 * pi * 1meg)
set cinj = "$&cinj"
let volts = 1f / cinj
let one = -volts
let more = -1.2 * volts
let last = -11.2 * volts
alter @vinj[pwl] = [ 0 0 1u 0 1.0001u $&one 2.5u $&one 2.5001u $&more 4u $&more 4.0001u $&last ]

* the 1 fC pulse alone with the threshold 6 mV (about 0.1 fC) above the
* baseline, for the threshold 0.1 fC above it. The deck never resets: each
* transient starts with the threshold at the first operating point's level and
* moves it in 100 ns, because a new operating point at the moved threshold
* could fail to solve
op
let first = v(xdut.pre_out) + 6m
let start = v(th_global)
set start = "$&start"
alter @vth[pwl] = [ 0 $start 0.1u $&first ]
tran 1n 1.3u
let across = v(inj) - v(sensor)
meas tran first_before find across at=0.99u
meas tran first_after find across at=1.05u
meas tran base_first avg v(xdut.pre_out) from=0.8u to=0.99u
meas tran peak_first max v(xdut.pre_out) from=1u to=1.3u
let first_mv_fc = (peak_first - base_first) * 1e3 / ($cinj * abs(first_after - first_before) * 1e15)
let threshold = base_first + 0.1 * first_mv_fc * 1e-3
let cinj_ff = $cinj * 1e15
print cinj_ff first_mv_fc

* every pulse with the threshold at its operating point
alter @vth[pwl] = [ 0 $start 0.1u $&threshold ]
tran 1n 5.5u
set wr_singlescale
set wr_vecnames
wrdata pulses.txt v(xdut.pre_out) v(aout) v(disc_out) v(th_global) v(inj) v(sensor)
.endc
.end
