necpix loop gain of the preamplifier and of the replica
.include benches/fixture.sp
.include spice/necpix_wires.sp

* Each loop is opened between the two ports that necpix_analog joins, with a
* voltage and a current probe, and the loop gain follows from the two ac runs
* (Middlebrook's double injection).
.param vac_pre=0 iac_pre=0 vac_rep=0 iac_rep=0 threshold=1.1

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vlevel level 0 {vddd}
xenable en enb level vddd 0 enable_drive
vth th_source 0 {threshold}
rthg th_source th_global 10k
rthl th_source th_local 10k

xbias vdda 0 en enb vbp vbn ina necpix_bias
xreplica vdda 0 enb vbp vbn ina sink hold collector sense necpix_replica
xpreamp vdda 0 enb vbp ina sink hold sensor pre_out feedback necpix_preamp
xdriver vdda 0 enb vbn pre_out aout necpix_driver
xdisc vdda 0 en enb vbn pre_out th_global th_local first mirror disc_out necpix_disc
.param trim_code=0
xtrim_word t4 t3 t2 t1 t0 0 trim_word code={trim_code} high={vddd}
xtrim_drive raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 t4 t3 t2 t1 t0 vddd 0 trim_drive
xtrim 0 vbn first mirror raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 necpix_trim
xwires 0 pre_out sink hold vbp vbn ina en enb disc_out first mirror necpix_wires

xsensor sensor 0 sensor_diode
caout aout 0 200f
vinj inj_source 0 0
rinj inj_source inj 50
vcal cal 0 0
xinj inj sensor cal 0 injector

vprobe_pre pre_out feedback dc 0 ac {vac_pre}
iprobe_pre 0 feedback dc 0 ac {iac_pre}
vprobe_rep collector sense dc 0 ac {vac_rep}
iprobe_rep 0 sense dc 0 ac {iac_rep}

.control
* threshold 10 mV (about 0.2 fC) above the baseline, so that the input pair
* loads pre_out as it does in operation; at 6 mV the operating point at ss
* after the reset found no solution with any stepping method
op
let level = v(pre_out) + 10m
alterparam threshold = $&level
* preamplifier: voltage injection, then current injection
alterparam vac_pre = 1
reset
ac dec 40 1k 10g
let voltage_ratio = -v(pre_out) / v(feedback)
alterparam vac_pre = 0
alterparam iac_pre = 1
reset
ac dec 40 1k 10g
let current_ratio = -i(vprobe_pre) / (1 + i(vprobe_pre))
let loop_gain = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let phase = 180 / pi * cph(loop_gain)
meas ac dc_gain_db_pre find gain_db at=1k
meas ac crossover_pre when gain_db=0 fall=1
meas ac phase_pre find phase at=$&crossover_pre
let pre_margin = 180 + phase_pre
let pre_crossover_mhz = crossover_pre * 1e-6
print dc_gain_db_pre pre_crossover_mhz pre_margin

* replica: the same on its collector loop
alterparam iac_pre = 0
alterparam vac_rep = 1
reset
ac dec 40 1k 10g
let voltage_ratio = -v(collector) / v(sense)
alterparam vac_rep = 0
alterparam iac_rep = 1
reset
ac dec 40 1k 10g
let current_ratio = -i(vprobe_rep) / (1 + i(vprobe_rep))
let loop_gain = (ac3.voltage_ratio * current_ratio - 1) / (ac3.voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let phase = 180 / pi * cph(loop_gain)
meas ac dc_gain_db_rep find gain_db at=1k
meas ac crossover_rep when gain_db=0 fall=1
meas ac phase_rep find phase at=$&crossover_rep
let replica_margin = 180 + phase_rep
let replica_crossover_mhz = crossover_rep * 1e-6
print dc_gain_db_rep replica_crossover_mhz replica_margin

let phase_margin_deg = ac2.pre_margin
if replica_margin < ac2.pre_margin
  let phase_margin_deg = replica_margin
end
print phase_margin_deg
.endc
.end
