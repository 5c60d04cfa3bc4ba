necpix analog supply current, powered down and active
.include benches/whole.sp

vth th_source 0 1.1
rthg th_source th_global 10k
rthl th_source th_local 10k
vshape shape 0 0

.control
save i(vdda) v(vdda)
save @n.xdut.xanalog.xbias.xm3.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xbias.xm4.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xbias.xm6.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xbias.xm8.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xbias.xm9.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xbias.xm10.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xbias.xm17.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xbias.xm18.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xbias.xm19.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmir.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmsense.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmdiode.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmb0.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmb1.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmb2.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmb3.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmb4.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmb5.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmb6.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmc0.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmc1.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmc2.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmc3.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmc4.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmc5.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmc6.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmc7.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xreplica.xmoff.nsg13_lv_nmos[ids]
save @n.xdut.xanalog.xpreamp.xmload.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xdriver.xm1.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xdisc.xheader.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xdisc.xreadyp.nsg13_lv_pmos[ids]
save @n.xdut.xanalog.xdisc.xreadyup.nsg13_lv_pmos[ids]

* powered down from the start, enable rises at 2 us
let t_stop = 22u
tran 5n $&t_stop
meas tran supply avg v(vdda) from=0.5u to=1.9u
meas tran off_current avg i(vdda) from=0.5u to=1.9u
meas tran on_current avg i(vdda) from=20u to=22u
let powerdown_na = -off_current * 1e9
let active_ua = -on_current * 1e6
let active_uw = active_ua * supply

* off current of every device on vdda, block by block; the rest is the sensor
* leakage through Rs and junction leakage
let bias_branch = 0
let bias_branch = bias_branch + abs(@n.xdut.xanalog.xbias.xm3.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xbias.xm4.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xbias.xm6.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xbias.xm8.nsg13_lv_pmos[ids])
let bias_branch = bias_branch + abs(@n.xdut.xanalog.xbias.xm9.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xbias.xm10.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xbias.xm17.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xbias.xm18.nsg13_lv_pmos[ids])
let bias_branch = bias_branch + abs(@n.xdut.xanalog.xbias.xm19.nsg13_lv_pmos[ids])
let replica_branch = 0
let replica_branch = replica_branch + abs(@n.xdut.xanalog.xreplica.xmir.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xreplica.xmsense.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xreplica.xmdiode.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xreplica.xmb0.nsg13_lv_pmos[ids])
let replica_branch = replica_branch + abs(@n.xdut.xanalog.xreplica.xmb1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xreplica.xmb2.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xreplica.xmb3.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xreplica.xmb4.nsg13_lv_pmos[ids])
let replica_branch = replica_branch + abs(@n.xdut.xanalog.xreplica.xmb5.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xreplica.xmb6.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xreplica.xmc0.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xreplica.xmc1.nsg13_lv_pmos[ids])
let replica_branch = replica_branch + abs(@n.xdut.xanalog.xreplica.xmc2.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xreplica.xmc3.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xreplica.xmc4.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xreplica.xmc5.nsg13_lv_pmos[ids])
let replica_branch = replica_branch + abs(@n.xdut.xanalog.xreplica.xmc6.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xreplica.xmc7.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xreplica.xmoff.nsg13_lv_nmos[ids])
let preamp_branch = 0
let preamp_branch = preamp_branch + abs(@n.xdut.xanalog.xpreamp.xmload.nsg13_lv_pmos[ids])
let driver_branch = 0
let driver_branch = driver_branch + abs(@n.xdut.xanalog.xdriver.xm1.nsg13_lv_pmos[ids])
let disc_branch = 0
let disc_branch = disc_branch + abs(@n.xdut.xanalog.xdisc.xheader.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xdisc.xreadyp.nsg13_lv_pmos[ids]) + abs(@n.xdut.xanalog.xdisc.xreadyup.nsg13_lv_pmos[ids])
foreach block bias replica preamp driver disc
  meas tran off_$block avg {$block}_branch from=0.5u to=1.9u
  meas tran on_$block avg {$block}_branch from=20u to=22u
end
let off_rest = -off_current - off_bias - off_replica - off_preamp - off_driver - off_disc
foreach block bias replica preamp driver disc rest
  let branch_na = off_$block * 1e9
  echo "off_na_$block = $&branch_na"
end
foreach block bias replica preamp driver disc
  let branch_ua = on_$block * 1e6
  echo "on_ua_$block = $&branch_ua"
end
print active_ua
print powerdown_na active_uw
.endc
.end
