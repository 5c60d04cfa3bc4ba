necpix baseline from arming to 1 ms after enable
.include benches/frontend.sp

.param t_enable=2u
.csparam t_enable={t_enable}
.csparam level_high={vddd}

* threshold parked high until the baseline has settled, then 6 mV (about
* 0.1 fC) above it through a 0.3 us filter, as in the wake bench
vth th_filter_in 0 1.1
rfilter th_filter_in th_source 10k
cfilter th_source 0 30p
rthg th_source th_global 10k
rthl th_source th_local 10k
vinj inj_source 0 0

.control
save v(xdut.pre_out) v(aout) v(sensor)

* powered down from the start, enable from the kit cells at 2 us; arming
* comes 640 cycles of 25 ns and about 75 ns after it
let t_rise = t_enable + 0.5n
alter @vlevel[pwl] = [ 0 0 $&t_enable 0 $&t_rise $&level_high ]
let t_set = t_enable + 12u
let t_arm = t_enable + 16.075u
let t_final = t_enable + 1m
let t_stop = t_final + 0.6u
stop when time = $&t_set
* A 0.1 us largest step or more alone stopped the wake-up with 'timestep too
* small' in an npn13G2. The tight truncation tolerance keeps the wake-up on
* short steps, and the quiet millisecond after arming runs at 0.2 us.
option trtol=0.02
tran 1n $&t_stop 0 0.2u
let t_settled = t_set - 0.3u
meas tran settled avg v(xdut.pre_out) from=$&t_settled to=$&t_set
let threshold = settled + 6m
alter vth dc = $&threshold
resume

* short windows at arming and at 1 ms
let t_arm_from = t_arm - 0.5u
let t_arm_to = t_arm + 0.5u
let t_final_from = t_final - 0.5u
let t_final_to = t_final + 0.5u
meas tran pre_arm avg v(xdut.pre_out) from=$&t_arm_from to=$&t_arm_to
meas tran pre_final avg v(xdut.pre_out) from=$&t_final_from to=$&t_final_to
meas tran aout_arm avg v(aout) from=$&t_arm_from to=$&t_arm_to
meas tran aout_final avg v(aout) from=$&t_final_from to=$&t_final_to
meas tran sensor_arm avg v(sensor) from=$&t_arm_from to=$&t_arm_to
meas tran sensor_final avg v(sensor) from=$&t_final_from to=$&t_final_to
let pre_move_mv = (pre_final - pre_arm) * 1e3
let aout_move_mv = (aout_final - aout_arm) * 1e3
let sensor_move_mv = (sensor_final - sensor_arm) * 1e3
let drift_mv = abs(pre_move_mv)

* largest departure from the arming level on the way
let armed = (time ge t_arm) and (time le t_final)
let departure_mv = vecmax(abs(v(xdut.pre_out) - pre_arm) * armed) * 1e3

print pre_arm aout_arm sensor_arm
print pre_move_mv aout_move_mv sensor_move_mv departure_mv
print drift_mv
.endc
.end
