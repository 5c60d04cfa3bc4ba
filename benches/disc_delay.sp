necpix discriminator alone: delay at 5 mV of overdrive, trip and hysteresis
.include spice/necpix_bias.sp
.include spice/necpix_disc.sp
.include spice/necpix_trim.sp
.include benches/fixture.sp

* The preamplifier rests one VBE above ground, 0.75 V at 1.14 V and 0 C down to
* 0.68 V at 1.26 V and 60 C; the rest level follows the corner's supply. The
* source impedance is about that of the preamplifier output near 30 MHz.
.param rest={0.72 - 0.5 * (vdd - 1.2)}
.param threshold={rest + 6m}
.param t_step=6u t_ramp=7.5u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* enable from kit cells
venable level_source 0 pwl(0 0 0.2u 0 0.2005u {vddd})
rlevel level_source level 100
xenable en enb level vddd 0 enable_drive

* the macro's bias generator for vbn
xbias vdda 0 en enb vbp vbn ina necpix_bias
rina ina 0 100k

* pre_out: 5 mV over the threshold for 1 us with 1 ns edges, then a slow
* ramp 10 mV either side of the threshold and back for the trip and release
vpre pre_source 0 pwl(0 {rest}
+ {t_step} {rest} {t_step + 1n} {threshold + 5m}
+ {t_step + 1u} {threshold + 5m} {t_step + 1u + 1n} {rest}
+ {t_ramp} {rest} {t_ramp + 0.2u} {threshold - 10m}
+ {t_ramp + 2.2u} {threshold + 10m} {t_ramp + 4.2u} {threshold - 10m})
rpre pre_source pre_out 15k

* threshold through its pins' filter
vth th_source 0 {threshold}
rthg th_source th_global 10k
rthl th_source th_local 10k

xdut vdda 0 en enb vbn pre_out th_global th_local first mirror disc_out necpix_disc
.param trim_code=0
.csparam target={trim_code}
.csparam high={vddd}
.csparam half_level={vdd / 2}
.csparam rest_level={rest}
.csparam threshold_level={threshold}
.csparam t_step_at={t_step}
.csparam t_ramp_at={t_ramp}
xtrim_word t4 t3 t2 t1 t0 0 trim_word code={trim_code} high={vddd}
xtrim_drive raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 t4 t3 t2 t1 t0 vddd 0 trim_drive
xtrim 0 vbn first mirror raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 necpix_trim

* next stage, as in the macro
xnext disc_in disc_out vddd 0 sg13g2_buf_1
cnext disc_in 0 2f

.control
save v(pre_out) v(th_global) v(disc_out) v(vdda)

* Away from code 0 the trim moves the trip by up to 12 mV. A first run finds the
* trip at code 0 and then at the code on slow ramps of pre_out, and the threshold
* moves by their difference, so that the step keeps its overdrive against the
* trip; delete drops that run's stop before the measured run.
let shift = 0
if target ne 0
  alter v.xtrim_word.vt4 dc = 0
  alter v.xtrim_word.vt3 dc = 0
  alter v.xtrim_word.vt2 dc = 0
  alter v.xtrim_word.vt1 dc = 0
  alter v.xtrim_word.vt0 dc = 0
  let below = threshold_level - 8m
  let above = threshold_level + 7m
  let far_below = threshold_level - 25m
  let far_above = threshold_level + 25m
  alter @vpre[pwl] = [ 0 $&rest_level 5.9u $&rest_level 6u $&below 7.5u $&above 7.52u $&far_below 8.5u $&far_below 13.5u $&far_above 13.6u $&rest_level 14u $&rest_level ]
  stop when time = 7.51u
  tran 0.5n 14u 0 2n
  meas tran zero_time when v(disc_out)=$&half_level rise=1 from=6u to=7.5u
  meas tran zero_level find v(pre_out) at=$&zero_time
  let magnitude = abs(target)
  let level_4 = high * (target lt 0)
  let level_3 = high * (floor(magnitude / 8) - 2 * floor(magnitude / 16))
  let level_2 = high * (floor(magnitude / 4) - 2 * floor(magnitude / 8))
  let level_1 = high * (floor(magnitude / 2) - 2 * floor(magnitude / 4))
  let level_0 = high * (magnitude - 2 * floor(magnitude / 2))
  alter v.xtrim_word.vt4 dc = $&level_4
  alter v.xtrim_word.vt3 dc = $&level_3
  alter v.xtrim_word.vt2 dc = $&level_2
  alter v.xtrim_word.vt1 dc = $&level_1
  alter v.xtrim_word.vt0 dc = $&level_0
  resume
  meas tran code_time when v(disc_out)=$&half_level rise=1 from=8.5u to=13.5u
  meas tran code_level find v(pre_out) at=$&code_time
  let shift = code_level - zero_level
  let moved = threshold_level - shift
  alter vth dc = $&moved
  delete all
  save v(pre_out) v(th_global) v(disc_out) v(vdda)
  let step_top = threshold_level + 5m
  let step_rise = t_step_at + 1n
  let step_end = t_step_at + 1u
  let step_fall = t_step_at + 1u + 1n
  let ramp_low = threshold_level - 10m
  let ramp_high = threshold_level + 10m
  let ramp_first = t_ramp_at + 0.2u
  let ramp_second = t_ramp_at + 2.2u
  let ramp_third = t_ramp_at + 4.2u
  alter @vpre[pwl] = [ 0 $&rest_level $&t_step_at $&rest_level $&step_rise $&step_top $&step_end $&step_top $&step_fall $&rest_level $&t_ramp_at $&rest_level $&ramp_first $&ramp_low $&ramp_second $&ramp_high $&ramp_third $&ramp_low ]
end
set shift = "$&shift"
tran 0.5n 12u

meas tran supply find v(vdda) at=1u
let half = supply / 2
meas tran level avg v(th_global) from=5.5u to=5.9u

* delay from pre_out crossing the threshold to disc_out at half supply; away
* from code 0, the threshold where the trip of code 0 would lie
let reference = level + $shift
meas tran cross when v(pre_out)=$&reference rise=1 from=5.9u
meas tran fire when v(disc_out)=$&half rise=1 from=5.9u
let delay_ns = (fire - cross) * 1e9

* quiet from enable to the step, blanking included
meas tran quiet_max max v(disc_out) from=0.2u to=5.9u
let quiet_v = quiet_max

* trip and release on the slow ramp, against that threshold
meas tran trip_time when v(disc_out)=$&half rise=1 from=7.8u
meas tran release_time when v(disc_out)=$&half fall=1 from=9.8u
meas tran trip_level find v(pre_out) at=$&trip_time
meas tran release_level find v(pre_out) at=$&release_time
let trip_mv = (trip_level - reference) * 1e3
let hysteresis_mv = (trip_level - release_level) * 1e3

print delay_ns trip_mv hysteresis_mv quiet_v
.endc
.end
