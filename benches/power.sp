necpix analog supply current, powered down and active
.include benches/whole.sp

vth th_source 0 1.1
rthg th_source th_global 10k
rthl th_source th_local 10k
vshape shape 0 0

.control
save i(vdda) v(vdda)

* powered down from the start, enable rises at 2 us
let t_stop = 22u
tran 5n $&t_stop
meas tran supply avg v(vdda) from=0.5u to=1.9u
meas tran off_current avg i(vdda) from=0.5u to=1.9u
meas tran on_current avg i(vdda) from=20u to=22u
let powerdown_na = -off_current * 1e9
let active_ua = -on_current * 1e6
let active_uw = active_ua * supply
print active_ua
print powerdown_na active_uw
.endc
.end
