necpix model extraction: follower and discriminator in dc
* header.spice, cells.spice and levels.spice (the baseline and threshold from
* the pulse deck) are read from the run folder, where this deck is run
.include header.spice
.include cells.spice
.include benches/fixture.sp
.include levels.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vlevel level 0 {vddd}
xenable en enb level vddd 0 enable_drive

xbias vdda 0 en enb vbp vbn ina necpix_bias
rina ina 0 100k

* pre_out swept around the baseline from about the preamplifier's output resistance
vbase base_source 0 {baseline}
vpre pre_source base_source 0
rpre pre_source pre_out 15k

* threshold at its operating point, th_local tied to it
vth th_source 0 {threshold}
rthg th_source th_global 10k
rthl th_source th_local 10k

xdriver vdda 0 enb vbn pre_out aout necpix_driver
xdisc vdda 0 en enb vbn pre_out th_global th_local first mirror disc_out necpix_disc
vtrim4 trim_source_4 0 0
vtrim3 trim_source_3 0 0
vtrim2 trim_source_2 0 0
vtrim1 trim_source_1 0 0
vtrim0 trim_source_0 0 0
rtrim4 trim_source_4 t4 1k
rtrim3 trim_source_3 t3 1k
rtrim2 trim_source_2 t2 1k
rtrim1 trim_source_1 t1 1k
rtrim0 trim_source_0 t0 1k
xtrim_drive raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 t4 t3 t2 t1 t0 vddd 0 trim_drive
xtrim 0 vbn first mirror raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 necpix_trim
caout aout 0 200f
xnext disc_in disc_out vddd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames

* follower over the pulse range
dc vpre -0.1 0.5 2m
wrdata follower.txt v(pre_out) v(aout)

* trip rising, then release falling; each sweep starts from the last point
dc vpre -10m 25m 0.05m
wrdata trip.txt v(pre_out) v(disc_out)
dc vpre 25m -10m -0.05m
wrdata release.txt v(pre_out) v(disc_out)

* trip rising at full code of each sign, for the trim's steps
let level = v(vddd)[0]
set level = "$&level"
alter vtrim3 dc = $level
alter vtrim2 dc = $level
alter vtrim1 dc = $level
alter vtrim0 dc = $level
dc vpre -10m 45m 0.05m
wrdata trip_up.txt v(pre_out) v(disc_out)
alter vtrim4 dc = $level
dc vpre -30m 25m 0.05m
wrdata trip_down.txt v(pre_out) v(disc_out)
.endc
.end
