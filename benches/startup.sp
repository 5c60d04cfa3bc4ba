necpix bias start-up from enable and from a supply ramp
.include spice/necpix_analog.sp
.include benches/fixture.sp

* ramp = 0: vdda up, enable at 1 us; ramp = 1: vdda ramps from 1 us to 11 us
* with enable tied to it. Start-up time counts from the enable edge or from the
* end of the ramp.
.param ramp=0
vdda vdda 0 pwl(0 {vdd*(1-ramp)} 1u {vdd*(1-ramp)} 11u {vdd})
ben level 0 v = {ramp} > 0.5 ? v(vdda) : (time > 1u ? {vdd} : 0)
xenable en enb level vdda 0 enable_drive

vth th_source 0 1.1
rthg th_source th_global 10k
rthl th_source th_local 10k

xdut vdda 0 en enb sensor th_global th_local aout disc_out necpix_analog
xsensor sensor 0 sensor_diode
caout aout 0 200f

* monitor devices on the bias rails, one unit each, drains held at 0.6 V
vmon_n monitor_n 0 0.6
xmon_n monitor_n xdut.vbn 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmon_p monitor_p 0 0.6
xmon_p monitor_p xdut.vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
save i(vmon_n) i(vmon_p)

let worst = 0
foreach mode 0 1
  alterparam ramp = $mode
  reset
  tran 1n 40u
  meas tran final_n avg i(vmon_n) from=35u to=40u
  meas tran final_p avg i(vmon_p) from=35u to=40u
  let away = (abs(i(vmon_n) - final_n) gt (0.05 * abs(final_n))) or (abs(i(vmon_p) - final_p) gt (0.05 * abs(final_p)))
  let start = vecmax(time * away) - 1u - 10u * $mode
  if start < 0
    let start = 0
  end
  if start > worst
    let worst = start
  end
  let unit_n_ua = abs(final_n) * 1e6
  let unit_p_ua = abs(final_p) * 1e6
  let start_us = start * 1e6
  echo "unit_n_ua_$mode = $&unit_n_ua"
  echo "unit_p_ua_$mode = $&unit_p_ua"
  echo "startup_us_$mode = $&start_us"
end
let startup_us = worst * 1e6
print startup_us
.endc
.end
