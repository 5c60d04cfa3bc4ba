necpix preamplifier charge gain at pre_out, 1 fC
.include spice/necpix_bias.sp
.include spice/necpix_replica.sp
.include spice/necpix_driver.sp
.include spice/necpix_disc.sp
.include spice/necpix_trim.sp
.include spice/necpix_preamp.sp
.include benches/fixture.sp
.include spice/necpix_wires.sp

.param vstep=0.2

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vlevel level 0 {vddd}
xenable en enb level vddd 0 enable_drive

* the preamplifier with its neighbours, pre_out and feedback joined as in necpix_analog
xbias vdda 0 en enb vbp vbn ina necpix_bias
xreplica vdda 0 enb vbp vbn ina sink hold replica_collector replica_collector necpix_replica
xpreamp vdda 0 enb vbp ina sink hold sensor pre_out pre_out necpix_preamp
xdriver vdda 0 enb vbn pre_out aout necpix_driver
xdisc vdda 0 en enb vbn pre_out th_global th_local first mirror disc_out necpix_disc
.param trim_code=0
xtrim_word t4 t3 t2 t1 t0 0 trim_word code={trim_code} high={vddd}
xtrim_drive raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 t4 t3 t2 t1 t0 vddd 0 trim_drive
xtrim 0 vbn first mirror raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 necpix_trim
xwires 0 pre_out sink hold vbp vbn ina en enb disc_out first mirror necpix_wires

xsensor sensor 0 sensor_diode
caout aout 0 200f

* threshold near the expected baseline until the settled one is measured
vth th_source 0 0.8
rthg th_source th_global 10k
rthl th_source th_local 10k

* 1 fC through the injection capacitor from 50 ohm with a 100 ps edge
rinj inj_source inj 50
vcal cal 0 dc 0 ac 1
xinj inj sensor cal 0 injector
vinj inj_source 0 pwl(0 0 1u 0 1.0001u {-vstep})

.control
save v(pre_out) v(aout) v(inj) v(sensor) i(vcal)

* scale the step to this corner's injection capacitance
ac lin 1 1meg 1meg
let cinj = abs(imag(i(vcal))) / (2 * pi * 1meg)
let step = 1f / cinj
alterparam vstep = $&step
reset

* at 0.8 us set both thresholds 0.1 fC (6 mV) above the settled baseline
stop when time = 0.8u
tran 0.2n 2.5u
meas tran settled avg v(pre_out) from=0.5u to=0.8u
let threshold = settled + 6m
alter vth dc = $&threshold
resume

let across = v(inj) - v(sensor)
meas tran across_before find across at=0.99u
meas tran across_after find across at=1.05u
meas tran base_pre avg v(pre_out) from=0.9u to=0.99u
meas tran base_aout avg v(aout) from=0.9u to=0.99u
meas tran peak_pre max v(pre_out) from=1u to=2u
meas tran peak_aout max v(aout) from=1u to=2u

let cinj_ff = ac1.cinj * 1e15
let q_fc = ac1.cinj * abs(across_after - across_before) * 1e15
let threshold_mv = (threshold - base_pre) * 1e3
let pre_peak_mv = (peak_pre - base_pre) * 1e3
let pre_mv_fc = pre_peak_mv / q_fc
let aout_mv_fc = (peak_aout - base_aout) * 1e3 / q_fc
print cinj_ff q_fc base_pre threshold_mv pre_peak_mv aout_mv_fc
print pre_mv_fc
.endc
.end
