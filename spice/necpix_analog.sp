.include spice/necpix_wires.sp

.subckt necpix_analog vdda vss en enb sensor th_global th_local aout disc_out

* bias and feedback current
xbias vdda vss en enb vbp vbn ina necpix_bias
xreplica vdda vss enb vbp vbn ina sink hold replica_collector replica_collector necpix_replica

* signal path
xpreamp vdda vss enb vbp ina sink hold sensor pre_out pre_out necpix_preamp
xdriver vdda vss enb vbn pre_out aout necpix_driver
xdisc vdda vss en enb vbn pre_out th_global th_local disc_out necpix_disc

* wire loads between the blocks
xwires vss pre_out sink hold vbp vbn ina en enb disc_out necpix_wires

.ends
