necpix discriminator alone: hit length with vddd at the corner and at vdda
.include spice/necpix_bias.sp
.include spice/necpix_disc.sp
.include spice/necpix_trim.sp
.include benches/fixture.sp

* pre_out rests as in disc_delay with the threshold 5 mV, about 0.1 fC, above it.
* The three pulses copy the preamplifier output of the whole circuit at ss for
* 0.2, 1 and 2.5 fC: a 6 to 10 ns rise and the fall of the discharge, linear at
* first and exponential near the rest level.
.param rest={0.72 - 0.5 * (vdd - 1.2)}
.param threshold={rest + 5m}
.param small=1.5u middle=2.5u large=3.5u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* enable from kit cells
venable level_source 0 pwl(0 0 0.2u 0 0.2005u {vddd})
rlevel level_source level 100
xenable en enb level vddd 0 enable_drive

* the macro's bias generator for vbn
xbias vdda 0 en enb vbp vbn ina necpix_bias
rina ina 0 100k

vpre pre_source 0 pwl(0 {rest}
+ {small} {rest} {small + 2n} {rest + 5.7m} {small + 4n} {rest + 8.4m} {small + 6n} {rest + 9m}
+ {small + 10n} {rest + 8.6m} {small + 15n} {rest + 6.5m} {small + 20n} {rest + 5.2m}
+ {small + 30n} {rest + 2.8m} {small + 40n} {rest + 1.4m} {small + 50n} {rest + 0.8m}
+ {small + 60n} {rest + 0.4m} {small + 80n} {rest + 0.3m} {small + 100n} {rest + 0.1m} {small + 160n} {rest}
+ {middle} {rest} {middle + 2n} {rest + 27.6m} {middle + 4n} {rest + 43m} {middle + 6n} {rest + 46.1m}
+ {middle + 10n} {rest + 47.3m} {middle + 15n} {rest + 41.8m} {middle + 20n} {rest + 35.1m}
+ {middle + 30n} {rest + 23m} {middle + 40n} {rest + 16.3m} {middle + 50n} {rest + 10.2m}
+ {middle + 60n} {rest + 5.2m} {middle + 80n} {rest + 1.6m} {middle + 100n} {rest + 0.8m}
+ {middle + 120n} {rest + 0.5m} {middle + 140n} {rest + 0.2m} {middle + 200n} {rest}
+ {large} {rest} {large + 2n} {rest + 64m} {large + 4n} {rest + 95.7m} {large + 6n} {rest + 116.3m}
+ {large + 8n} {rest + 124.4m} {large + 10n} {rest + 125.9m} {large + 15n} {rest + 119.2m}
+ {large + 20n} {rest + 109.5m} {large + 30n} {rest + 90.2m} {large + 40n} {rest + 73m}
+ {large + 50n} {rest + 60.5m} {large + 60n} {rest + 45.1m} {large + 80n} {rest + 23.3m}
+ {large + 100n} {rest + 10.1m} {large + 120n} {rest + 3.2m} {large + 140n} {rest + 1.2m}
+ {large + 160n} {rest + 0.7m} {large + 200n} {rest + 0.1m} {large + 250n} {rest})
rpre pre_source pre_out 15k

* threshold through its pins' filter
vth th_source 0 {threshold}
rthg th_source th_global 10k
rthl th_source th_local 10k

xdut vdda 0 en enb vbn pre_out th_global th_local first mirror disc_out necpix_disc
.param trim_code=0
xtrim_word t4 t3 t2 t1 t0 0 trim_word code={trim_code} high={vddd}
xtrim_drive raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 t4 t3 t2 t1 t0 vddd 0 trim_drive
xtrim 0 vbn first mirror raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 necpix_trim

* next stage, as in the macro
xnext disc_in disc_out vddd 0 sg13g2_buf_1
cnext disc_in 0 2f

.control
save v(vddd) v(vdda) v(disc_in)
tran 0.5n 4.2u

* hit length, the buffered disc_out above half of vddd
meas tran digital find v(vddd) at=1u
meas tran analog find v(vdda) at=1u
let half = digital / 2
meas tran rise_small when v(disc_in)=$&half rise=1 from=1.4u
meas tran fall_small when v(disc_in)=$&half fall=1 from=1.4u
meas tran rise_middle when v(disc_in)=$&half rise=1 from=2.4u
meas tran fall_middle when v(disc_in)=$&half fall=1 from=2.4u
meas tran rise_large when v(disc_in)=$&half rise=1 from=3.4u
meas tran fall_large when v(disc_in)=$&half fall=1 from=3.4u
let hit_ns_small = (fall_small - rise_small) * 1e9
let hit_ns_middle = (fall_middle - rise_middle) * 1e9
let hit_ns_large = (fall_large - rise_large) * 1e9
print hit_ns_small hit_ns_middle hit_ns_large

* shell variables outlive the plot of this run
set first_small = $&hit_ns_small
set first_middle = $&hit_ns_middle
set first_large = $&hit_ns_large

* again with vddd and the enable's level at vdda
alter vddd dc = $&analog
alter venable pwl = [ 0 0 0.2u 0 0.2005u $&analog ]
tran 0.5n 4.2u
meas tran level find v(vddd) at=1u
let half = level / 2
meas tran rise_small when v(disc_in)=$&half rise=1 from=1.4u
meas tran fall_small when v(disc_in)=$&half fall=1 from=1.4u
meas tran rise_middle when v(disc_in)=$&half rise=1 from=2.4u
meas tran fall_middle when v(disc_in)=$&half fall=1 from=2.4u
meas tran rise_large when v(disc_in)=$&half rise=1 from=3.4u
meas tran fall_large when v(disc_in)=$&half fall=1 from=3.4u
let equal_ns_small = (fall_small - rise_small) * 1e9
let equal_ns_middle = (fall_middle - rise_middle) * 1e9
let equal_ns_large = (fall_large - rise_large) * 1e9

print level equal_ns_small equal_ns_middle equal_ns_large

* largest change of the three against equal supplies
let release_pct = 100 * abs($first_small - equal_ns_small) / equal_ns_small
let change = 100 * abs($first_middle - equal_ns_middle) / equal_ns_middle
if change > release_pct
  let release_pct = change
end
let change = 100 * abs($first_large - equal_ns_large) / equal_ns_large
if change > release_pct
  let release_pct = change
end
print release_pct
.endc
.end
