necpix discriminator alone: trip point against th_local at fixed th_global
.include spice/necpix_bias.sp
.include spice/necpix_disc.sp
.include spice/necpix_trim.sp
.include benches/fixture.sp

* th_global sits 6 mV above the preamplifier's rest level, as in disc_delay. th_local
* steps 0, -50, -25, -10, +10, +25, +50 and 0 mV from it, one step each period, and in
* every period pre_out ramps from 25 mV below th_global to 35 mV above it and back. The
* last period repeats the first, to show that the bias had settled.
.param rest={0.72 - 0.5 * (vdd - 1.2)}
.param threshold={rest + 6m}
.param low={threshold - 25m} high={threshold + 35m}
.param t_start=5u period=6u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* enable from kit cells
venable level_source 0 pwl(0 0 0.2u 0 0.2005u {vddd})
rlevel level_source level 100
xenable en enb level vddd 0 enable_drive

* the macro's bias generator for vbn
xbias vdda 0 en enb vbp vbn ina necpix_bias
rina ina 0 100k

* pre_out: about 21 mV/us each way, repeated every period
vpre pre_source 0 pwl(0 {low} {t_start} {low} {t_start + 0.4u} {low}
+ {t_start + 3.2u} {high} {t_start + period} {low}) r={t_start}
rpre pre_source pre_out 15k

* thresholds through their pins' filter; th_local steps while pre_out is low
vthg thg_source 0 {threshold}
vthl thl_source 0 pwl(0 {threshold}
+ {t_start + 1 * period} {threshold} {t_start + 1 * period + 10n} {threshold - 50m}
+ {t_start + 2 * period} {threshold - 50m} {t_start + 2 * period + 10n} {threshold - 25m}
+ {t_start + 3 * period} {threshold - 25m} {t_start + 3 * period + 10n} {threshold - 10m}
+ {t_start + 4 * period} {threshold - 10m} {t_start + 4 * period + 10n} {threshold + 10m}
+ {t_start + 5 * period} {threshold + 10m} {t_start + 5 * period + 10n} {threshold + 25m}
+ {t_start + 6 * period} {threshold + 25m} {t_start + 6 * period + 10n} {threshold + 50m}
+ {t_start + 7 * period} {threshold + 50m} {t_start + 7 * period + 10n} {threshold})
rthg thg_source th_global 10k
rthl thl_source th_local 10k

xdut vdda 0 en enb vbn pre_out th_global th_local first mirror disc_out necpix_disc
.param trim_code=0
xtrim_word t4 t3 t2 t1 t0 0 trim_word code={trim_code} high={vddd}
xtrim_drive raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 t4 t3 t2 t1 t0 vddd 0 trim_drive
xtrim 0 vbn first mirror raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 necpix_trim

* next stage, as in the macro
xnext disc_in disc_out vddd 0 sg13g2_buf_1
cnext disc_in 0 2f

.control
save v(pre_out) v(th_global) v(disc_out) v(vdda)
tran 2n 53u

meas tran supply find v(vdda) at=1u
let half = supply / 2
meas tran level avg v(th_global) from=4u to=5u

* trip on the rising ramp and release on the falling one in each period
meas tran rise_0 when v(disc_out)=$&half rise=1 from=5u to=11u
meas tran fall_0 when v(disc_out)=$&half fall=1 from=8.2u to=11u
meas tran rise_m50 when v(disc_out)=$&half rise=1 from=11u to=17u
meas tran fall_m50 when v(disc_out)=$&half fall=1 from=14.2u to=17u
meas tran rise_m25 when v(disc_out)=$&half rise=1 from=17u to=23u
meas tran fall_m25 when v(disc_out)=$&half fall=1 from=20.2u to=23u
meas tran rise_m10 when v(disc_out)=$&half rise=1 from=23u to=29u
meas tran fall_m10 when v(disc_out)=$&half fall=1 from=26.2u to=29u
meas tran rise_p10 when v(disc_out)=$&half rise=1 from=29u to=35u
meas tran fall_p10 when v(disc_out)=$&half fall=1 from=32.2u to=35u
meas tran rise_p25 when v(disc_out)=$&half rise=1 from=35u to=41u
meas tran fall_p25 when v(disc_out)=$&half fall=1 from=38.2u to=41u
meas tran rise_p50 when v(disc_out)=$&half rise=1 from=41u to=47u
meas tran fall_p50 when v(disc_out)=$&half fall=1 from=44.2u to=47u
meas tran rise_end when v(disc_out)=$&half rise=1 from=47u to=53u
meas tran fall_end when v(disc_out)=$&half fall=1 from=50.2u to=53u

meas tran trip_0 find v(pre_out) at=$&rise_0
meas tran release_0 find v(pre_out) at=$&fall_0
meas tran trip_m50 find v(pre_out) at=$&rise_m50
meas tran release_m50 find v(pre_out) at=$&fall_m50
meas tran trip_m25 find v(pre_out) at=$&rise_m25
meas tran release_m25 find v(pre_out) at=$&fall_m25
meas tran trip_m10 find v(pre_out) at=$&rise_m10
meas tran release_m10 find v(pre_out) at=$&fall_m10
meas tran trip_p10 find v(pre_out) at=$&rise_p10
meas tran release_p10 find v(pre_out) at=$&fall_p10
meas tran trip_p25 find v(pre_out) at=$&rise_p25
meas tran release_p25 find v(pre_out) at=$&fall_p25
meas tran trip_p50 find v(pre_out) at=$&rise_p50
meas tran release_p50 find v(pre_out) at=$&fall_p50
meas tran trip_end find v(pre_out) at=$&rise_end
meas tran release_end find v(pre_out) at=$&fall_end

* The weight is taken between the centres of trip and release, so the
* discriminator's delay on the ramp, the same both ways, drops out.
let centre_0 = (trip_0 + release_0) / 2
let weight_m50 = ((trip_m50 + release_m50) / 2 - centre_0) / -50m
let weight_m25 = ((trip_m25 + release_m25) / 2 - centre_0) / -25m
let weight_m10 = ((trip_m10 + release_m10) / 2 - centre_0) / -10m
let weight_p10 = ((trip_p10 + release_p10) / 2 - centre_0) / 10m
let weight_p25 = ((trip_p25 + release_p25) / 2 - centre_0) / 25m
let weight_p50 = ((trip_p50 + release_p50) / 2 - centre_0) / 50m

* trip and release apart on the ramp, the delay both ways included
let trip_mv = (trip_0 - level) * 1e3
let hysteresis_mv = (trip_0 - release_0) * 1e3
let hysteresis_m50_mv = (trip_m50 - release_m50) * 1e3
let hysteresis_p50_mv = (trip_p50 - release_p50) * 1e3
let drift_mv = ((trip_end + release_end) / 2 - centre_0) * 1e3

print weight_m50 weight_m25 weight_m10 weight_p10 weight_p25 weight_p50
print trip_mv hysteresis_mv hysteresis_m50_mv hysteresis_p50_mv drift_mv
.endc
.end
