necpix bias start-up from enable and from a supply ramp
.include spice/necpix_analog.sp
.include benches/fixture.sp

* ramp = 0: vdda up, enable at 1 us; ramp = 1: vdda ramps from 1 us to 11 us
* with enable tied to it. Start-up time counts from the enable edge or from the
* end of the ramp. awake = 1 holds enable high for the operating point that
* sets the threshold.
.param ramp=0 awake=0 threshold=1.1
vdda vdda 0 pwl(0 {vdd*(1-ramp)} 1u {vdd*(1-ramp)} 11u {vdd})
vddd vddd 0 pwl(0 {vddd*(1-ramp)} 1u {vddd*(1-ramp)} 11u {vddd})
ben level 0 v = {ramp} > 0.5 ? v(vddd) : ((time > 1u || {awake} > 0.5) ? {vddd} : 0)
xenable en enb level vddd 0 enable_drive

vth th_source 0 {threshold}
rthg th_source th_global 10k
rthl th_source th_local 10k

.param trim_code=0
xtrim_word t4 t3 t2 t1 t0 0 trim_word code={trim_code} high={vddd}
xtrim_drive raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 t4 t3 t2 t1 t0 vddd 0 trim_drive
xdut vdda 0 en enb sensor th_global th_local
+ raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 aout disc_out necpix_analog
xsensor sensor 0 sensor_diode
caout aout 0 200f
xdisc_load disc_buffered disc_out vddd 0 sg13g2_buf_1

* monitor devices on the bias rails, one unit each, drains held at 0.6 V
vmon_n monitor_n 0 0.6
xmon_n monitor_n xdut.vbn 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmon_p monitor_p 0 0.6
xmon_p monitor_p xdut.vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
* threshold 6 mV (about 0.1 fC) above the baseline of the enabled macro; reset
* drops the save list, so each run names its vectors again
alterparam awake = 1
reset
save v(xdut.pre_out)
op
let baseline = v(xdut.pre_out)
let threshold = baseline + 6m
print baseline
alterparam awake = 0
alterparam threshold = $&threshold

* worst lives in the const plot, which every run's plot can read
setplot const

* A bias that never starts settles too, on a current near zero, so a final
* unit current under half of its 1 uA fails the figure at 1000 us.
let worst = 0
foreach mode 0 1
  alterparam ramp = $mode
  reset
  save i(vmon_n) i(vmon_p)
  tran 1n 40u 0 2n
  meas tran final_n avg i(vmon_n) from=35u to=40u
  meas tran final_p avg i(vmon_p) from=35u to=40u
  let away = (abs(i(vmon_n) - final_n) gt (0.05 * abs(final_n))) or (abs(i(vmon_p) - final_p) gt (0.05 * abs(final_p)))
  let start = vecmax(time * away) - 1u - 10u * $mode
  if start < 0
    let start = 0
  end
  let unit_n_ua = abs(final_n) * 1e6
  let unit_p_ua = abs(final_p) * 1e6
  if unit_n_ua < 0.5
    echo "no start in mode $mode: the vbn unit carries $&unit_n_ua uA, under half of its 1 uA"
    let start = 1m
  end
  if unit_p_ua < 0.5
    echo "no start in mode $mode: the vbp unit carries $&unit_p_ua uA, under half of its 1 uA"
    let start = 1m
  end
  if start > worst
    let worst = start
  end
  let start_us = start * 1e6
  echo "unit_n_ua_$mode = $&unit_n_ua"
  echo "unit_p_ua_$mode = $&unit_p_ua"
  echo "startup_us_$mode = $&start_us"
end
let startup_us = worst * 1e6
print startup_us
.endc
.end
