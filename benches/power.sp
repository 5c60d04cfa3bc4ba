necpix analog supply current, powered down and active
.include benches/whole.sp
.include spice/necpix_wires.sp

* necpix_analog with a 0 V source on each block's vdda pin, in place of
* spice/necpix_analog.sp; its instance lines must follow that file
.subckt necpix_analog vdda vss en enb sensor th_global th_local
+ raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 aout disc_out
vbias vdda vdda_bias 0
vreplica vdda vdda_replica 0
vpreamp vdda vdda_preamp 0
vdriver vdda vdda_driver 0
vdisc vdda vdda_disc 0

xbias vdda_bias vss en enb vbp vbn ina necpix_bias
xreplica vdda_replica vss enb vbp vbn ina sink hold replica_collector replica_collector necpix_replica
xpreamp vdda_preamp vss enb vbp ina sink hold sensor pre_out pre_out necpix_preamp
xdriver vdda_driver vss enb vbn pre_out aout necpix_driver
xdisc vdda_disc vss en enb vbn pre_out th_global th_local first mirror disc_out necpix_disc
xtrim vss vbn first mirror raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 necpix_trim
xwires vss pre_out sink hold vbp vbn ina en enb disc_out first mirror necpix_wires
.ends

* Powered down, the input pair carries no current whatever the threshold, so
* the threshold starts high and moves through a 0.3 us filter to 6 mV (about
* 0.1 fC) above the baseline once that has settled.
vth th_filter_in 0 1.1
rfilter th_filter_in th_source 10k
cfilter th_source 0 30p
rthg th_source th_global 10k
rthl th_source th_local 10k

* a spill after the active window: 1, 2.5 and 1 fC, then enable falls
.param t_fall=23.807u
.csparam t_fall={t_fall}
.csparam level_high={vddd}
vshape shape 0 pwl(0 0
+ 22.2u 0 22.2001u -1
+ 22.7u -1 22.7001u -3.5
+ 23.2u -3.5 23.2001u -4.5)

.control
save i(vdda) v(vdda) v(xdut.xanalog.pre_out) v(th_global) i(vcal)
save i(v.xdut.xanalog.vbias) i(v.xdut.xanalog.vreplica) i(v.xdut.xanalog.vpreamp)
save i(v.xdut.xanalog.vdriver) i(v.xdut.xanalog.vdisc)

* powered down from the start, enable rises at 2 us and falls after the spill
let t_high = t_enable + 0.5n
let t_low = t_fall + 0.5n
alter @venable[pwl] = [ 0 0 $&t_enable 0 $&t_high $&level_high $&t_fall $&level_high $&t_low 0 ]
let t_set = t_enable + 13u
let t_stop = t_fall + 4u
stop when time = 0.45u
stop when time = $&t_set
tran 5n $&t_stop
meas tran ramp_current avg i(vcal) from=0.1u to=0.4u
let cinj = abs(ramp_current) / 1e6
let volts = 1f / cinj
alter vunit dc = $&volts
resume

let t_settled = t_set - 0.3u
meas tran baseline avg v(xdut.xanalog.pre_out) from=$&t_settled to=$&t_set
let threshold = baseline + 6m
alter vth dc = $&threshold
resume

meas tran supply avg v(vdda) from=0.5u to=1.9u
meas tran off_current avg i(vdda) from=0.5u to=1.9u
meas tran on_current avg i(vdda) from=20u to=22u
meas tran threshold_volts find v(th_global) at=20u
let threshold_mv = (threshold_volts - baseline) * 1e3
let powerdown_na = -off_current * 1e9
let active_ua = -on_current * 1e6
let active_uw = active_ua * supply

* vdda current 2 to 4 us after enable falls
let t_spill = t_fall + 2u
let t_spill_end = t_fall + 4u
meas tran spill_current avg i(vdda) from=$&t_spill to=$&t_spill_end
let spill_na = -spill_current * 1e9

* every block's current in the same windows; the preamplifier's includes the
* sensor leakage through Rs
foreach block bias replica preamp driver disc
  meas tran off_$block avg i(v.xdut.xanalog.v$block) from=0.5u to=1.9u
  meas tran on_$block avg i(v.xdut.xanalog.v$block) from=20u to=22u
  meas tran spill_$block avg i(v.xdut.xanalog.v$block) from=$&t_spill to=$&t_spill_end
end
foreach block bias replica preamp driver disc
  let branch_na = off_$block * 1e9
  echo "off_na_$block = $&branch_na"
end
foreach block bias replica preamp driver disc
  let branch_ua = on_$block * 1e6
  echo "on_ua_$block = $&branch_ua"
end
foreach block bias replica preamp driver disc
  let branch_na = spill_$block * 1e9
  echo "spill_na_$block = $&branch_na"
end
print threshold_mv active_ua
print powerdown_na active_uw spill_na
.endc
.end
