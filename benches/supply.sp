necpix supply rejection from vdda to pre_out and aout
.include benches/frontend.sp

.param vstep=0.2 threshold=1.1

vth th_source 0 {threshold}
rthg th_source th_global 10k
rthl th_source th_local 10k

vinj inj_source 0 pwl(0 0 1u 0 1.0001u {-vstep})

.control
save i(vcal) v(xdut.pre_out)

ac lin 1 1meg 1meg
let cinj = abs(imag(i(vcal))) / (2 * pi * 1meg)
let step = 1f / cinj
set cinj = "$&cinj"
alterparam vstep = $&step

* gain at pre_out from 1 fC with the threshold near the baseline
op
let first = v(xdut.pre_out) + 6m
alterparam threshold = $&first
reset
save v(xdut.pre_out) v(inj) v(sensor)
tran 0.2n 1.3u
let across = v(inj) - v(sensor)
meas tran first_before find across at=0.99u
meas tran first_after find across at=1.05u
meas tran base_first avg v(xdut.pre_out) from=0.8u to=0.99u
meas tran peak_first max v(xdut.pre_out) from=1u to=1.3u
let pre_mv_fc = (peak_first - base_first) * 1e3 / ($cinj * abs(first_after - first_before) * 1e15)
let threshold = base_first + 0.1 * pre_mv_fc * 1e-3
set pre_gain = "$&pre_mv_fc"

* ripple on vdda alone, thresholds and vddd quiet
alterparam threshold = $&threshold
reset
alter vcal ac = 0
alter vdda ac = 1
save v(aout) v(xdut.pre_out)
ac dec 10 1k 100meg
let to_pre = abs(v(xdut.pre_out))
let to_aout = abs(v(aout))
wrdata supply_rejection.txt to_pre to_aout
let pre_gain = $pre_gain
foreach frequency 10k 100k 1meg 10meg
  meas ac pre_ratio find to_pre at=$frequency
  meas ac aout_ratio find to_aout at=$frequency
  let psrr_aout_db = 20 * log10(aout_ratio)
  let psrr_pre_db = 20 * log10(pre_ratio)
  let charge_af_per_mv = pre_ratio / pre_gain * 1000
  echo "psrr_aout_db_$frequency = $&psrr_aout_db"
  echo "psrr_pre_db_$frequency = $&psrr_pre_db"
  echo "charge_af_per_mv_$frequency = $&charge_af_per_mv"
end
echo "pre_mv_fc = $pre_gain"
.endc
.end
