* front-end fixture shared by the analog benches: supply, enable from kit
* cells, the sensor, the 200 fF output load, the sequencer's input cell on
* disc_out, the trim word (code 0 unless a deck sets trim_code or alters the
* vtrim sources) and the injection capacitor
.include spice/necpix_analog.sp
.include benches/fixture.sp

vdda supply_source 0 {vdd}
rsupply supply_source vdda 1
vddd vddd 0 {vddd}
vlevel level 0 {vddd}
xenable en enb level vddd 0 enable_drive

.param trim_code=0
vtrim4 trim_source_4 0 pwl(0 {vddd*(trim_code < 0 ? 1 : 0)})
vtrim3 trim_source_3 0 pwl(0 {vddd*(floor(abs(trim_code)/8)-2*floor(abs(trim_code)/16))})
vtrim2 trim_source_2 0 pwl(0 {vddd*(floor(abs(trim_code)/4)-2*floor(abs(trim_code)/8))})
vtrim1 trim_source_1 0 pwl(0 {vddd*(floor(abs(trim_code)/2)-2*floor(abs(trim_code)/4))})
vtrim0 trim_source_0 0 pwl(0 {vddd*(abs(trim_code)-2*floor(abs(trim_code)/2))})
rtrim4 trim_source_4 t4 1k
rtrim3 trim_source_3 t3 1k
rtrim2 trim_source_2 t2 1k
rtrim1 trim_source_1 t1 1k
rtrim0 trim_source_0 t0 1k
xtrim_drive raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 t4 t3 t2 t1 t0 vddd 0 trim_drive
xdut vdda 0 en enb sensor th_global th_local
+ raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0 aout disc_out necpix_analog
xsensor sensor 0 sensor_diode
caout aout 0 200f
xdisc_load disc_buffered disc_out vddd 0 sg13g2_buf_1

rinj inj_source inj 50
vcal cal 0 dc 0 ac 1
xinj inj sensor cal 0 injector
