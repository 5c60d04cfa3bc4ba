* whole-circuit fixture shared by the function, wake and power benches: the
* macro with its sequencer, the sensor, clock and inputs through real source
* impedances, the 200 fF output load and the injection capacitor. Each deck
* includes necpix_analog itself, because the power bench puts an ammeter on
* every block's supply pin.
.include spice/necpix.sp
.include benches/fixture.sp

* wake_count below the clamp, so the sequencer arms WAKE_MIN cycles after
* bias_en, which rises on the third clock edge after enable
.param wake_min=640 wake_count=0
.param t_enable=2.007u
.param t_arm={2.075u + wake_min * 25n}
.csparam t_enable={t_enable}
.csparam t_arm={t_arm}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

vclk clk_source 0 pulse(0 {vddd} 0 0.5n 0.5n 12n 25n)
rclk clk_source clk 100
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable + 0.5n} {vddd})
renable enable_source enable 100
xwake w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 0 wake_word word={wake_count} high={vddd}
.param trim_code=0
xtrim t4 t3 t2 t1 t0 0 trim_word code={trim_code} high={vddd}

xdut vdda vddd 0 sensor th_global th_local enable clk
+ w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 t4 t3 t2 t1 t0 aout hit necpix
xsensor sensor 0 sensor_diode
caout aout 0 200f
chit hit 0 5f

* The injection is a shape in femtocoulombs times the volts per femtocoulomb
* on node unit, which a deck alters once it has measured the injection
* capacitance from the 1 V/us ramp on its copy. A reset would restart the
* sequencer's simulation, which d_cosim cannot do.
vunit unit 0 0.2
binj inj_source 0 v = v(unit) * v(shape)
rinj inj_source inj 50
vcal cal 0 pwl(0 0 0.4u 0.4)
xinj inj sensor cal 0 injector
