.include spice/necpix_wires.sp

.subckt necpix_analog vdda vss en enb sensor th_global th_local
+ raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 aout disc_out

* bias and feedback current
xbias vdda vss en enb vbp vbn ina necpix_bias
xreplica vdda vss enb vbp vbn ina sink hold replica_collector replica_collector necpix_replica

* signal path
xpreamp vdda vss enb vbp ina sink hold sensor pre_out pre_out necpix_preamp
xdriver vdda vss enb vbn pre_out aout necpix_driver
xdisc vdda vss en enb vbn pre_out th_global th_local first mirror disc_out necpix_disc

* threshold trim
xtrim vss vbn first mirror raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 necpix_trim

* wire loads between the blocks
xwires vss pre_out sink hold vbp vbn ina en enb disc_out first mirror necpix_wires

.ends
