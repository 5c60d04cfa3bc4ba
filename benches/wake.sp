necpix wake-up: enable to a settled baseline and an armed discriminator
.include spice/necpix_analog.sp
.include benches/whole.sp

* threshold parked high until the baseline has settled, then about 0.1 fC
* (6 mV at pre_out) above it. The threshold moves through a 0.3 us filter, so
* that the input pair's kickback does not show on aout as a settling error.
vth th_filter_in 0 1.1
rfilter th_filter_in th_source 10k
cfilter th_source 0 30p
rthg th_source th_global 10k
rthl th_source th_local 10k
vshape shape 0 0

* vdda falls to 0 and ramps up again with enable held low, as the Ports table
* requires, and enable rises 0.6 us after the ramp ends. The run starts at
* full supply because the operating point at 0 V does not converge at ss.
.csparam supply_level={vdd}

.control
save v(aout) v(hit) v(vddd) v(xdut.armed) v(xdut.xanalog.pre_out)

alter @vdda[pwl] = [ 0 $&supply_level 0.1u $&supply_level 0.2u 0 0.4u 0 1.4u $&supply_level ]
let t_set = t_arm - 3u
let t_stop = t_arm + 8u
stop when time = $&t_set
tran 5n $&t_stop
let t_settled = t_set - 0.3u
meas tran baseline avg v(xdut.xanalog.pre_out) from=$&t_settled to=$&t_set
let threshold = baseline + 6m
alter vth dc = $&threshold
resume

meas tran supply avg v(vddd) from=0 to=1u
let half = supply / 2
let t_final = t_stop - 1u
meas tran final avg v(aout) from=$&t_final to=$&t_stop
meas tran armed_at when v(xdut.armed)=$&half rise=1
meas tran hit_peak max v(hit) from=0 to=$&t_stop
let away = abs(v(aout) - final) gt 5m
let settled_at = vecmax(time * away)
let settle_us = (settled_at - t_enable) * 1e6
let armed_us = (armed_at - t_enable) * 1e6
let wake_us = settle_us
if armed_us > settle_us
  let wake_us = armed_us
end
let hits = hit_peak gt half
wrdata wake_waveform.txt v(aout) v(xdut.xanalog.pre_out) v(xdut.armed) v(hit)
print final settle_us armed_us hits
print wake_us
.endc
.end
