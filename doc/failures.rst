Design failures
===============

Each entry is a failure met while designing the macro, with its cause and the
fix taken. Figures are from single-bench runs made while designing, outside
CI, on the schematics at the typical corner unless a corner or an extracted
layout is named. The baseline spread figures come from 60-sample mismatch runs
of the operating point at tt, with the mismatch of one block's MOS devices or
of the HBT instances switched on at a time.

Bias generator
--------------

PMOS mirror ratio
   With equal widths in the beta multiplier's PMOS mirror, vbn ran 13% above
   vbp, because the output device sees a larger drain-source voltage. The
   output PMOS was narrowed to 1.75 um.

Start-up detector leakage
   A diode-chain detector between vbp and vbn drew 20 nA at ff once the core
   ran, because vbp - vbn reaches 0.52 V there, and 3 nA when off through
   thin-oxide gate leakage (about 3 nA/um2 at ff and 60 C). It was replaced by
   a latch that is reset by the core current, and every NMOS gate that sits at
   vdda when off was made minimum area.

Start-up on a supply ramp
   The first latch powered up released on a slow ramp at ss, because its
   release PMOS, gated by vbp, turned on while vbp lagged vdda under its gate
   load. The kick node is now set by a capacitor to vdda and the core current is
   sensed on the NMOS side. A PMOS header in series with the sensing NMOS could
   not pass a low level, so the latch never reset; it was replaced by an NMOS
   on en stacked with the sensing device.

Bias current spread
   A 60-sample mismatch run of the operating point (tt, each block's devices
   drawn alone) put 6.3% of sigma on Q1's collector current, all from the bias
   core: xm2 was one unit with m=4, which shares one mismatch draw, against a
   single-unit xm1, and the PMOS mirror was two small devices. Through Q1's VBE
   that moved the baseline by 1.45 mV. xm1 and the PMOS mirror are now two
   strings of two units each (one unit's W/L at four times its area) and xm2 is
   eight separate units, with rppd of 186 um for the same 1 uA. The collector
   current spread fell to 2.3% and the bias block's share of the baseline spread
   to 0.56 mV.

Kick device leakage
   A kick NMOS of 2 um length cut its leakage while running but raised its
   gate leakage when off to 0.9 nA at ff. It is back at 0.5 um, and its 2 nA
   leakage at ff while running is accepted.

Preamplifier and replica
------------------------

Replica loop oscillation
   A replica with a high-impedance gate node and an RC network had two
   integrators and oscillated with a 30 us limit cycle (phase margin -5
   degrees). The gate node is now diode-loaded and a 140 fF Miller capacitor on
   the replica transistor sets one dominant pole (69 degrees).

Replica start-up and off current
   With the replica collector grounded when off, start-up slewed for 30 us on
   the Miller capacitor. The collector is now lifted toward vdda - Vt when off.
   That let the replica amplify the base-source leakage into 187 nA at ff, so a
   base switch was added. Returned to vss, the switch leaked 1.4 nA into the
   base at ff and 60 C, more than Ib/10, and ifb was 35% high. It now returns to
   vbn and leaks picoamps.

Baseline spread from the feedback current
   In the same runs the replica's summing mirror (two 0.6/16 um NMOS at 4 nA)
   gave 5% of sigma on ifb and 1.39 mV on the baseline, and Mfb's ten single
   fingers against Mref gave 1.46 mV. Mfb is now two rows of ten fingers in
   series, which doubles its area without adding capacitance on the base, and
   ifb is a fifth of Mfb's saturation current instead of a tenth (8 nA), so
   the summing mirror runs at twice the current at four times its area. The
   bias block's ina doubled to 4 nA and the replica's base-current copy has 16
   fingers. The shares fell to 0.88 mV (replica) and 1.27 mV (preamplifier
   MOS), with the HBT instances at 1.18 mV.

Untrimmed offset on other draws
   The threshold offset held on CI's draw but not on every draw (pooled
   0.050 fC against an aim of 0.045 fC). Shares at tt, each device moved by
   one sigma of the kit's mismatch on the schematic and the shifts added in
   quadrature (2.75 mV in all at pre_out): the discriminator 1.76 mV (input
   pair 1.15, mirror 1.17, clamp, th_local device, sink and second stage
   0.25 to 0.35 each) and the baseline 2.11 mV (Q1's four npn13G2 1.20, Mfb
   0.90, Mref 0.91, replica 1.02 of which 0.68 and 0.59 from the summing
   mirror, bias 0.57, load 0.19). Every device that sets the feedback
   current moves the baseline by about 26 mV per unit of relative error
   (Ut Ib/Idis), and those terms make 1.65 of the 2.11 mV. Three attempts,
   each a 30-sample draw at tt with seed 101. Mref as twelve strings of
   twelve fingers (four times its area, DRC and LVS clean) gave 0.0463 fC,
   but 2 of the 30 samples found no operating point, with NaN on Q1's
   self-heating node. Mref as eight strings of eight gave 0.0498 fC with 4
   samples unsolved. The replica's summing mirror at four times its area
   kept the gain (51.55 against 51.51 mV/fC at tt) but slowed ifb, so the
   wake bench at ss gave a false hit with the baseline still rising at
   arming. Q1 as eight instances without Cf lost 22% of gain (each instance
   adds about 1.8 fF of Cbc), and six instances without Cf lost 3.4%, which
   cancels the smaller VBE spread in fC. Every change was taken back; the
   offset stays open (signoff/pending).

Summing mirror headroom
   Widened to 2.4 um, the summing mirror sat at 63 mV of drain voltage at the
   fast corner, 60 C and 1.14 V, below 4 Ut, and the replica loop's gain fell to
   25 dB. The devices are 0.6/64 um instead, the same area at a quarter of the
   W/L, and the node sits at 156 mV there (216 mV at tt).

Replica margin at a crossing
   With sixteen copy fingers on its gate node, the replica loop had 44.5
   degrees of phase margin at slow MOS with best-case passives and HBT (1.14 V,
   0 C), against 58 at tt. The level-sense tail is now 0.5 uA and the gate diode
   twice as wide, which raises the gate pole at the same loop gain and start-up
   slew: 75 degrees at tt and at least 64 at every crossing.

Sensor bias settling
   After enable the base rises by several hundred millivolts and drags the
   sensor node above vdda through Cc. Rs alone brought it back with about 2 us
   of time constant, and the current that it fed through Cc into the base moved
   the baseline by about 1 mV for ten microseconds after it had come within
   5 mV, so a threshold set at arming sat lower than the final baseline. A PMOS
   across Rs now holds the sensor at vdda until a vbp current has charged a
   60 fF node, a few microseconds after enable. At ss the baseline then stays
   within 0.1 mV from 16 to 20 us after enable, where it fell by 2 mV before.

Coupling node charge-up
   The baseline took about 35 us to settle after enable because only Mfb
   charged the 1.5 pF coupling capacitor. A PMOS from the output to the base,
   gated by vbp, conducts only while the output is far above vbp at power-up,
   and cut the settling to 9 us. It carries under 0.1 nA in a 4 fC pulse.

Feedback capacitance of Mfb
   Mfb fingers of 0.5/4 um added 1.9 fF each of channel capacitance to the
   feedback capacitance while in triode at rest, and the gain fell to 30 mV/fC.
   Mfb is ten fingers of 0.3/0.6 um.

Mref ratio
   A single 0.9/1.8 um Mref set Idis to 14 nA because of the short-channel
   threshold difference from the Mfb fingers. Mref is now three parallel strings
   of three Mfb fingers, the same W/L as one finger, so the 10:1 ratio holds.

Gate follow capacitor
   With 10 fF from the Mref gate to the output, the gate followed the output
   only 85% and the discharge current rose 1.8 times at 2.5 fC. It is 60 fF.

Ballistic deficit
   At an effective feedback capacitance of 16.5 fF the preamplifier gave
   47 mV/fC at its output, not the 60 mV/fC planned, because at rest Mfb is a
   resistor and the pulse decays with about 14 ns while it rises. The feedback
   cap_cmim is 3 fF, which with the Q1 instances' Cbc and the Mfb junctions
   gives an effective 13.7 fF and 59 mV/fC at the preamplifier output.

Discharge slope below 80 mV
   In weak inversion Mfb adds Idis (1 - exp(-v/Ut)) to its rest current for a
   pulse of height v, so it reaches the full Idis only about 80 mV above the
   baseline. The slope at mid-fall therefore grows with charge up to about
   1.5 fC, and the time over threshold is monotonic but not linear below that.
   This is a property of the chosen feedback, recorded in the review table.

ina compliance
   With one diode on the replica summing node, ina sat at 0.145 V, below the
   bias output's 0.2 V compliance. Stacked diodes lift it to 0.35 V at tt but
   only 0.17 V at ff and 60 C.

Supply ripple through Rs
   The supply bench found vdda reaching pre_out at up to twice its size near
   300 kHz (+4.6 dB to aout at tt), against -29 dB at 10 kHz. Rs holds the
   sensor at vdda, so ripple drives a current through Rs and Cc into the input
   above the corner of Rs with the sensor and coupling capacitance, and the
   feedback passes it as signal. 1 mV there equals 33 to 38 aC, about a third
   of the 0.1 fC threshold. No fix was taken: the datasheet asks for a quiet
   vdda between 100 kHz and 10 MHz. A filtered sensor bias would remove it.

Supply step and overload through Rs
   With the sensor biased from vdda through the 1 Mohm Rs, a 10 mV vdda step
   in 100 ns moved pre_out by 9.6 to 25 mV across the corners and gave a false
   hit at every corner, and 50 fC left pre_out 9 to 27 mV low for 2.2 to 2.5 us,
   so 0.2 fC 1 us after the overload's time over threshold was missed. Rs and
   Cc passed Cc dV into the base within about 1.6 us, and the charge left on
   Cc returned through Rs with the same time constant. The sensor is now
   biased by a diode-connected PMOS (1/0.2 um) carrying the sensor's leakage,
   about 31 to 35 Mohm at 1 nA: 0.17, 0.27 and 0.06 V of drop at tt, ss and
   ff, 2.5 fF from vdda to the sensor in the extracted layout. The overload's
   undershoot fell to 1.3 mV at tt.

Nanoamp hold reference
   A hold copy of the element carrying a few nanoamps could not remove the
   0.9 pC that the base's rise at enable drags onto the sensor through Cc. It
   would have taken about a millisecond. The copy is 400 times the element's
   width and carries 400 nA from the replica, and the switch releases about
   9 us after enable.

Hold switch at ss
   A 0.3/0.5 um hold switch lost its gate drive as the settle node ramped
   while the hold level sat at only 0.87 V, and left the sensor 8 to 15 mV
   above the hold level at release. The switch is 1/0.3 um.

Hold copy fingers
   The first hold copy had 400 element-sized fingers. The extraction gives
   each finger its own device, and a 22 us whole-circuit run took 364 s of CPU
   instead of 100 s. The copy is forty 10 um fingers, whose narrow-width
   offset (3 to 11 mV at equal current density) is centred by the length of
   the 400 nA sink. The hold level sits within -8 to +5 mV of the element's
   own level across the corners.

Replica loop gain at ff
   The baseline moved 2.6 mV at ff between arming and 1 ms after enable. The
   level-sense PMOS drained into the gate node, which sits only 80 mV under
   vdda at ff, so it ran in triode, the replica loop lost 23 dB of gain and
   its crossover fell to 18 kHz, and ina and ifb were still settling at
   arming. With the sense draining into a node one diode drop lower, the
   crossover at ff rose to 196 kHz and the drift fell to 0.36 mV, but that
   replica (commit 98d92a5) stopped ngspice with 'timestep too small' in the
   replica's npn13G2 in 3 of 30 offset samples and in a run of the planted
   hold fault, in CI on commit 5cb64d0. It was taken out again, and then
   taken back with the two convergence repairs of Operating point of
   mismatch samples (the npn13G2's self-heating off and a nodeset on its
   base). The drift is then 0.03, 0.12 and 0.35 mV at tt, ss and ff, and
   2.92, 1.73 and 4.18 mV under the planted hold fault (runs of the
   baseline drift bench alone on commit 156a742, schematic replica). The
   NMOS-sense replica that followed (Supply step through the replica) keeps
   this: 0.025, 0.089 and 0.326 mV, and 2.85, 1.77 and 4.08 mV under the
   fault (commit 7089aa0). On commit 342903c, whose
   off state still followed enb, the faulted run at ff stopped with
   'timestep too small' at 45.7 us in the extracted Q1; on commit 7089aa0 it
   solves.

Replica wake-up and vddd
   At ss with vddd 1.26 V the whole circuit's hits were 175, 240 and 237 ns
   long for 0.2, 1 and 2.5 fC against 57, 112 and 162 ns with equal
   supplies. The discriminator alone changes by under 1.5% with vddd. While
   off, an NMOS on enb lifted the replica's collector to enb less a
   threshold, so the step at enable through the 260 fF Miller capacitor, and
   with it the base's start, depended on vddd. The baseline then settled
   about 0.7 us later, and the threshold, set while the baseline still rose,
   sat 1.2 mV nearer the rest level, where the discriminator releases slowly.
   Holding the collector at vdda through a PMOS driven by a vdda inverter,
   with a PMOS from the collector to the base that charges the base at enable
   until the collector comes within a threshold of vbp, made the hits differ
   by under 1.3% between the two vddd values (commit b18951e). That replica
   was taken out for its convergence failures (Replica loop gain at ff) and
   is back since their repair: at ss the hits are 39.1, 97.9 and 162.3 ns at
   vddd 1.26 V against 39.7, 98.4 and 162.9 ns at 1.14 V (function bench at
   ss on commit e8d3a62, schematic replica, extracted preamplifier and
   discriminator), and with the NMOS level sense beside it 40.1, 98.8 and
   163.9 ns against 40.7, 99.3 and 164.6 ns (the circuits of commit
   7089aa0).

Grounded replica start
   Starting the replica with its collector and base grounded landed the base
   just above VBE and under its final level at ff, from where the collector
   could rise only at Ib/Cm, about 15 mV/us. Extra base capacitance made it
   overshoot while vbp settled. The start from vdda above was kept.

Supply step through the replica
   Once the sensor no longer hangs on Rs, a 10 mV vdda step in 100 ns moves
   pre_out by under 0.4 mV at once, but a rising step lifts it by 6.9 to
   12.3 mV about 3 us later, and a falling one lowers it by 6 mV, at every
   corner. The replica's collector sits one sense PMOS drop under vdda and
   must follow the step, and the Miller capacitor holds it, so the loop
   draws a charge of Cm dV (2.6 fC) from the base current, which the copies
   carry into ina and ifb. ina falls about 30 mV and the feedback's
   saturation current with it. A slow loop spreads the charge and lowers the
   bump (1.3 mV at ff, where the loop crosses over at 18 kHz), but then the
   baseline is still settling at arming. Three further attempts, each on the
   replica of commit b18951e, failed: 300 fF from the collector to vdda
   changed nothing (11.50 against 11.47 mV at tt), because the Miller
   capacitor and the transistor hold the collector; a 60 fF Miller capacitor
   left 37 degrees of loop margin; and a ground-referenced NMOS sense put the
   replica's operating point in saturation (collector 0.06 to 0.34 V). The
   fifth attempt closed it: an NMOS sense whose source sits on a
   diode-connected lift, so the collector rests 0.42 to 0.69 V above ground
   and need not move when vdda steps, with a fixed 0.3 uA from vbp through
   the sense for its gm. The rising step then lifts pre_out by at most
   0.04 mV, against an immediate dip of at most 0.56 mV, and the supply
   step bench gives no error at tt, ss and ff (runs of the bench alone on
   commits 342903c and 7089aa0 and run O, schematic replica).

NMOS sense with no fixed current
   With the NMOS sense carrying only the 18 nA of the gate diode, on a 1/1 um
   lift, the collector rested at 0.32 V at tt and the loop crossed over at
   16 kHz with 24 dB of gain: both devices ran deep in weak inversion and
   the lift degenerated the sense. A fixed 0.3 uA from vbp into the sense's
   drain, a diode drop under the gate node, gives 110 kHz and 41 dB.

Sense headroom at ss
   With a 0.3/2 um shift device between the gate node and the sense's drain,
   the sense ran in triode at ss, its drain 20 mV above its source, and with
   a 0.5/8 um lift the loop gain at 1 kHz fell to -33 dB. The shift is
   4/0.5 um, which leaves the sense 0.13 V at ss.

Slow start with a long lift
   With a 0.5/4 um lift the baseline moved 15.7 mV at ss between arming and
   1 ms: at enable the collector sits at vdda, and the long lift less the
   fixed 0.3 uA left about 10 nA to charge the base, so the replica settled
   about 30 us after enable. A 1/1 um lift and the PMOS from the collector to
   the base gated by vbp, which charges the base while the collector is
   above vbp and a threshold, bring the drift at ss to 0.09 mV.

Leakage of the sense's foot switch
   The 4/1 um switch on vbn under the lift leaks 17.7 nA at ff and 60 C while
   off, and the power-down current at ff rose from about 24 to 49.5 nA
   (power bench at ff on commit 342903c, within the 100 nA limit). A 2/2 um
   switch leaks 5.5 nA in runs of the stability bench and a cut drift run,
   and is not yet taken, because the long benches have not been run with it.

Operating point at a moved threshold
   In CI on commit 7089aa0 (run O1) every other row passed, but the noise
   bench at tt and ss and the model bench's transistor pulses at tt stopped
   at an operating point in the replica's npn13G2. Both decks reset the
   circuit and solved a new operating point with the threshold moved next to
   the baseline, while the first one, at 1.1 V, had solved. Like the gain
   deck, they now never reset: each transient starts with the threshold at
   the first operating point's level and moves it in its first 100 ns, the
   injection steps are set by alter, and the noise analysis runs with the
   threshold at 0.1 fC over the baseline. The noise bench then gives 119.4,
   124.2 and 116.8 e- and the model bench 0.93, 0.39 and 1.43% at tt, ss
   and ff (runs of each bench alone on commit b2c2294's decks).

Operating point of the supply step bench at ss
   On the NMOS-sense replica with a nodeset on its base alone, the supply
   step bench at ss stopped at the transient's operating point in the
   replica's npn13G2, after the threshold moved to 6 mV over the baseline;
   the operating point just before, with the threshold at 1.1 V, had solved.
   A nodeset on any one further replica node solved it. The replica now
   starts its base, collector and lift near their levels at tt, and the
   bench at ss gives no error (run of the bench alone on commit 7089aa0).

Convergence at wake-up
   The baseline drift bench stopped with 'timestep too small' in an npn13G2,
   Q1 or the replica's, as it turned on after enable, with a largest step of
   0.2 us at ss, with 0.1 us at ss with vddd at 1.26 V, and with 0.1 us at tt
   under the planted hold fault. With 20 ns it runs at every corner, with the
   fault too, in about 5 minutes of one core. The row runs at the corners' own
   vddd.

Discriminator
-------------

First stage at the rail
   With a plain mirror load the first stage rested at the rail, and a 12 mV
   pulse never fired. One of the four output-side mirror fingers is
   diode-connected, which holds the first-stage gain near five.

Mirror size and speed
   A 20 um2 mirror at 4 um length put about 100 fF on the first stage. The
   PMOS run at a gm/Id of 9 to 11 /V, so 5 um2 at 1 um length meets the offset
   budget.

Second stage speed
   At 0.5 uA the second stage was too slow to charge its output. It is two
   mirror fingers at 1.25 uA.

Hysteresis
   A hysteresis switch gated by the second-stage output engaged early and
   unevenly across corners (1.6 to 4.9 mV). Gated by disc_out it gives 2.6 to
   3.2 mV. A hysteresis of 6 to 9 mV made the rest state bistable and came up
   latched high at ff, so the hysteresis current is about 0.1 uA.

False hit at enable
   disc_out gave an 18 ns pulse at every enable while the mirror nodes caught
   up with the supply. A blanking node discharged by a vbn current holds
   disc_out low for 60 to 90 ns after enable. A MOS capacitor on that node
   leaked 6 nA through its gate at ff when off; it is a cap_cmim now.

Clamp on the wrong side
   With pre_out on the first stage's output side, the clamp finger conducted
   less at rest and more while firing. The rest state sat about 32 mV from the
   trip, a 5 mV pulse moved the output only about 18 mV past it, and the second
   stage reached 0.37 V at ss, so 0.2 fC gave no hit there. pre_out now drains
   into the mirror diode and the threshold devices into the output, so the
   clamp holds the rest state and lets the firing side swing. The tail is
   12 uA and the second stage 3 uA.

Sink finger width
   A single 2.5 um second-stage sink against 1 um bias units carried about a
   third more than its share at ss, a narrow-width effect, so the stage tripped
   2.9 mV early and looked faster than it was. The sink is three 1 um fingers,
   like the tail.

Wire capacitance of the first discriminator layout
   Devices lying flat in 37 um rows, a side channel of risers and a 0.6 um
   track pitch put 37 fF on the first stage, 54 fF on the mirror and 44 fF on
   the second stage, against 3 fF estimates. The extracted delay at ss was
   25.5 ns and 0.2 fC gave no hit at ss. Upright devices in 17 um rows, the
   second stage beside its sink and output gate, and risers in the middle of
   each net's terminals brought the delay to 13.3 ns.

Two clamp fingers
   Two clamp fingers of eight were faster, but lowered the first-stage gain,
   moved the trip to -1.7 mV, and made the trip move 5.5 mV for a 25% change in
   the second stage's current share. One finger of eight is kept.

Sink trim
   Extra sink current to centre the trip made the discriminator fire earlier,
   because a low second-stage output means fired, and with two clamp fingers it
   latched disc_out high at rest at ff. It was removed. The trip sits 0.8 to
   1.6 mV below the threshold, about 0.02 fC.

Output pull-up leakage
   A 0.13 um output pull-up switch leaked 2.4 nA at ff when off, and the
   discriminator's off current reached 3.0 nA. The switch is 0.5 um long and
   2 um wide, and the off current is 0.74 nA.

Hysteresis against the threshold
   With 0.2 uA of hysteresis current (2.8 mV at ff) and a trip 1.6 mV early,
   the release level at ff sat only about 1 mV above the baseline for a
   threshold 0.1 fC (5.4 mV) above it. In the whole circuit with both blocks
   extracted, disc_out stayed high for about 3.5 us after 0.2 fC at ff and
   swallowed the next two hits. The hysteresis device is 0.3/6 um, 0.1 uA and
   about 1.3 mV at every corner, and the release level sits 2.3 mV above the
   baseline at ff. The delay at 5 mV of overdrive rose from 12.8 to 13.0 ns at
   ss.

Release near the rest level
   The discriminator fires 1.0 to 1.9 mV before its threshold and releases
   1.2 mV lower, so it releases 2.2 to 3.1 mV under the threshold. On the
   drawn discriminator alone at ss, 0.2 fC keeps disc_out high 35 ns with the
   threshold 5 mV above the rest level, 86 ns at 2.5 mV and 425 ns at 2 mV.
   A threshold set while the baseline still rose therefore gave long hits
   (Replica wake-up and vddd). It is left as it is, because centring the trip
   would cost delay, and the delay row keeps little margin at ss.

Threshold trim
--------------

Unit size
   The first units, 0.5 um wide at 15 and 12 um, carried 109 and 135 nA at
   tt instead of the 65 and 83 nA aimed at, because long narrow units do not
   scale by W/L from the bias's 1/2 um device. The steps were 1.2 mV and code
   -15 added 2 uA. The units are 0.3 um wide: 0.75 and 0.74 mV at tt and
   1.26 uA at code -15.

Leakage of the off switches
   The first switches leaked 20 nA from first at ff and 60 C, which made the
   step across zero 1.36 mean steps; a 0.15 um switch leaked about 16 nA per
   square there. No switch is narrower than 0.3 um, and the two sides'
   switches are of one size, so that their leakage into first and into the
   mirror diode moves the trip both ways.

Nodes on leakage alone
   With the bits switching the units' sources, an open bit left its units'
   sources, and the open sign switch left the common node of its side, on
   leakage alone. At ss and 0 C the gain, linearity, noise, supply and
   overload benches then stopped at their operating point ('Transient op
   failed, timestep too small', 504 s to fail in the gain bench), while the
   same netlist without the trim solved in 5 s. Nodesets on those nodes got
   the extracted netlist through but not the schematic. The switches moved
   to the units' drains, one for each group, enabled by the bit and the sign
   decoded with kit cells at the pins of necpix, so that an open group rests
   at vss through its own units. The gain bench at ss then solves (42.5
   mV/fC) and the noise bench at ss gives 125 e-.

Switches on the first stage's output
   Drain switches of one sixteenth of a square for each unit (up to 4.8 um
   long) put about 29 fF of channel on first at full code, and the delay at
   code +15 at ss rose to 15.6 ns against 14. With source switches the sign
   switch and its side's unit drains hung on first at code 0, and the delay
   at ss rose from 13.0 to 13.73 ns, 13.45 ns with a 0.3/0.6 um sign switch.
   The decoded drain switches are 0.3/0.5 um: 13.01 ns at code 0, 13.04 and
   13.79 ns at codes -15 and +15 (ss, extracted).

Trim bench method
   An operating point for each code took about 1300 Newton iterations with
   gmin stepping, so 22 codes cost 315 s of one core. Every code now runs in
   one transient, stopped at the end of each code's period, with the next
   code and window set by alter. At a 5 ns largest step the replica's
   npn13G2 stopped at a discriminator edge (tt, code -6); at 2 ns every
   corner runs. A jump from code +15 to -1 kicked vbn by up to 40 mV and
   pre_out by 20 mV for about 1 us, so the codes run in order from -15 to
   +15 with a quiet period before -15 and before 0. A trip is taken only if
   disc_out is still under 10% of vddd 30 ns into the ramp, after a trip
   already under way at the start of a ramp put code 1 about 0.35 mV off.

Delay row at full code
   The trim moves the trip by about 10 mV at full code, so the delay deck's
   5 mV step stayed under the trip at +15 and fired the discriminator at
   rest at -15. Away from code 0 the deck first finds the trip at code 0 and
   at the code and moves the threshold by the difference.

Layouts
-------

Bent sensor bias resistor
   Drawn to the model's 340 um with 0.68 um counted for each bend, Rs was
   extracted as 344.5 um and failed the 1% size match, because the extraction
   counts 1.18 um for each bend. The ten segments are 33.165 um, the mean of
   the two counts, so both readings are within 0.7% of 340 um and the
   simulated resistance is 0.4% above the schematic's.

Metal1 pads of single fingers
   The 0.3/0.6 um single-finger PCells of Mref have 0.048 um2 Metal1 pads,
   which break M1.d (0.09 um2) at every inner node of a string. The inner pads
   are widened to 0.26 by 0.40 um.

Substrate ties beside the npn13G2 ring
   A ptap1 on the Q1 ring broke npnG2.c, which wants 0.2 um of pSD around the
   tie's active area where the PCell draws 0.03 um. Extra pSD is drawn around
   each tie.

Latch-up distance in the load rows
   The far end of the load rows was more than 20 um from an nwell tap (LU.a).
   A second ntap1 sits at the right end of the rows.

Substrate tie distance in the discriminator's second-stage row
   The row had substrate ties only at its two ends, so the output inverter's
   NMOS in the middle reached 20.5 um from the left tie and 27 um from the
   right one, past the 20 um of LU.b. The kit's deck passed it, as it accepts
   an active area of which any part is within reach. A ptap1 on vss now sits
   between the sink and the inverter.

Open load row
   The pre_out Metal2 line ended at the upper load row's source line, so that
   row's drains were left open. LVS found it, and the line now reaches the
   drain line.

Gain after extraction
   The extracted preamplifier gave 9% less gain at pre_out than its
   schematic (51.1 against 56.2 mV/fC at tt). About 1.2 fF of base to feedback
   and base to pre_out coupling adds to the effective feedback capacitance of
   about 13.7 fF, mostly from Cf's TopMetal1 plate over its Metal5 margin and
   Mfb's source stubs beside its drain stubs. Moving the drain line 1 um off
   the feedback nwell saved 0.1 fF. The rest is accepted: the preamplifier's
   own row holds 20% of margin at ss.

TopMetal1 width at the settling capacitor
   The tab joining the settling capacitor's top plate to its TopVia1 was
   1.26 um wide, sized to the via's enclosure instead of the layer's 1.64 um
   minimum (TM1.a).

Sensor to vdda in the first element layout
   The first layout of the sensor element gave 1.6 fF of wiring and 1.5 fF of
   device capacitance from vdda to the sensor, over the 3 fF budget. The
   element and the hold switch now share the sensor diffusion and the hold
   copy sits 4 um from Cc, which gives 2.5 fF.

Model
-----

The entries below come from runs of the model bench with both blocks
extracted.

Discharge past Idis
   The first model held the feedback discharge at Idis above its knee. On the
   transistors the falling rate of a 10 fC pulse keeps rising with its height,
   from 1.2 mV/ns at 40 mV to 3.3 mV/ns at 300 mV at tt, as if Mfb had an
   output resistance of about 9 Mohm in saturation. An Idis taken from the
   slope at mid-fall read 39 nA, and the model's 1 fC pulse fell too early. The
   model now adds that resistance, and the bench fits the falling rate against
   the height as a line between 15% and 60% of the large pulse. The model's
   time over the threshold at 1 fC is still about 6% long (71 against 67 ns
   at tt), because just after the peak the transistors fall faster.

Baseline after a large pulse
   After 10 fC the sensor bias pulls the baseline down by 3.3 mV at tt, and it
   recovers with Rs and the coupling capacitor in about 1.6 us. Against the
   baseline before the pulse, the falling rate near the end of the fall read
   high. The bench measures the fall against the baseline 0.5 to 0.7 us after
   the pulse.

Soft limit at the headroom
   A limit of the form v/(1 + (v/H)^n)^(1/n), of the fourth and then the
   eighth order, lowered the slope of a 300 mV pulse by up to 8% and threw off
   the fitted discharge. The limit is a smooth clip 10 mV wide, which leaves
   the pulse unchanged up to about 30 mV under the headroom.

Discriminator kick on aout
   When the discriminator fires, vbn, which also biases the follower's sink,
   dips by about 3 mV at tt and comes back in about 60 ns. The sink current
   falls, and aout rises up to 3.3 mV above what the follower's DC curve gives
   for the same pre_out, so the charge gain at aout at 1 fC reads about 2%
   above the follower's DC gain times the gain at pre_out. The model takes its
   follower from the DC curve and reads 1.9% under the transistors at tt for
   this reason. The circuit is unchanged. A vbn of its own for the driver, or
   more capacitance on vbn, would remove the kick, and that is open.

Convergence at a threshold change
   A first extraction deck stopped at 1.9 us, moved the threshold and resumed.
   With a 0.5 ns step limit ngspice stopped with 'Too many iterations without
   convergence' after the change, while at 0.2 and 1 ns it ran. The deck now
   runs the 1 fC calibration pulse alone, then the whole schedule again with
   the threshold set, through alterparam and reset as the gain bench does.

Sweeps on the NMOS-sense replica's parameters
   model/sweeps.py on the model parameters of run O ran at ss but stopped
   at tt and ff: ngspice exited with an error on the model's charge sweep
   deck, so the time over threshold and the threshold scan had nothing to
   read. The cause was not looked into; the datasheet's model curves stay
   those of run N.

Benches and whole circuit
-------------------------

Clock buffer cost
   With the clock pin buffered by a transistor-level kit cell, a whole-circuit
   run took 21 s of one core per simulated microsecond, because each clock edge
   took about 22 time steps. The clock now reaches the sequencer's bridge from
   its pin and a 3 fF load, and a run takes about 6 s per microsecond at
   reltol 1e-4.

Injected charge by integration
   Integrating the injection source current over a 100 ps edge varied by 2%
   with the time step. The charge is now the calibrated injection capacitance
   times the voltage step across it, which is the same integral without the
   sampling error.

0.2 fC missed at tt
   With Idis at 30 nA the first whole-circuit run gave no hit for 0.2 fC with
   the threshold 0.1 fC above the baseline. At rest Mfb is a resistor of
   Ut/Idis, so a small pulse decays with Cf Ut/Idis, about 12 ns, and 0.2 fC
   stayed only about 12 ns above the threshold, less than the discriminator's
   delay at 5 mV of overdrive. Idis was halved to 15 nA, which gave a 64 ns hit
   for 0.2 fC, and then set to 20 nA for the threshold offset (next entry),
   which still gives a 47 ns hit.

Threshold offset from the feedback
   The first 30-sample offset run gave 0.143 fC against 0.06 fC, with a
   baseline sigma of 8.1 mV. At rest Mfb's drain-source voltage is
   Ut ln((Ib + Idis)/Idis), so an error in its saturation current moves the
   baseline by Ut Ib/Idis for each unit of relative error, 35 mV at Idis of
   15 nA. Three attempts followed, each a 30-sample run at tt.
   Mref as 36 fingers, and the replica's base-current copy and summing mirror
   at four times their area, gave 0.068 fC (baseline 4.0 mV). The bias
   block's ina mirror at four times its area and the discriminator pair at 1.5
   times gave 0.066 fC (discriminator 1.8 mV, baseline unchanged). Idis at
   20 nA, which lowers the sensitivity to 26 mV, gave 0.058 fC. The remaining
   baseline spread comes from the ten small Mfb fingers, which cannot grow
   without adding channel capacitance to the feedback capacitance, and from
   the replica's single npn13G2.

0.2 fC missed at ss
   At ss the whole-circuit run still gives no hit for 0.2 fC. There the
   discriminator's static offset is -1.3 mV and 0.2 fC peaks 11 mV above the
   baseline, so the overdrive is about 4 mV. Raising the discriminator's
   currents 1.6 and 2 times changed nothing, and letting the injection steps
   accumulate (so that no slow return moves the baseline) changed nothing. The
   row stays open.

Pass counts from sampled waveforms
   The function bench counted hit edges as the mean of a 0/1 vector times its
   length, and a count of 0.99999 failed the test for exactly one hit. Counts
   are rounded to the nearest integer.

Reset with the sequencer in the run
   A deck that scaled the injection with alterparam and reset stopped with
   'This VVP simulation has already run and can not be reused', because reset
   restarts the d_cosim instance. The whole-circuit decks scale the injection
   through a source that they alter after measuring the injection capacitor on
   a ramp, and resume.

Threshold kickback in the wake bench
   The wake bench first stepped th_global from its parked 1.1 V to the
   threshold through 10 kohm. The input pair's gate capacitance kicked that
   step into the preamplifier output, and the settling time it reported (14.4,
   then 17.1 us at ss) was the time of the step, not of the baseline. The
   threshold now moves through a 0.3 us filter 3 us before arming, and the
   baseline at ss settles within 5 mV 12.4 us after enable (tt 8.4 us). WAKE_MIN
   went back to 640 cycles (16 us, the settling plus 25%) after rising to 720
   and 860 on the wrong figure.

Replica phase margin
   The larger replica mirrors added capacitance on the mirror's diode node
   and lowered the replica loop's phase margin at tt from 69 to 50 degrees. The
   Miller capacitor went from 140 to 260 fF, which gives 64 degrees at tt.

Parked threshold
   The gain, noise, linearity and offset benches parked th_global at 1.1 V,
   which turned off the pair's pre_out device and removed its load. The gain
   read 8% high at tt and 7% at ss, and the INL looked better than it is
   (0.59% against 0.94% at tt). Every bench now sets the threshold 0.1 fC above
   the settled baseline, and the threshold offset then missed its limit on the
   first cut's circuits (0.063 fC), which the entries Bias current spread and
   Baseline spread from the feedback current mend.

Save list after reset
   After alterparam and reset, every later pass saved every node, which also
   hid two nodes that the benches read without saving them (th_global, vddd).
   Each pass names its vectors again, and the noise bench clears the list,
   because a save list would also keep the noise results out.

Start-up on a dead bias
   A bias stuck near zero current also settles within 5% of its final value,
   so the start-up figure could pass it. The bench now fails the figure when a
   final unit current is under half of its 1 uA. A scratch copy without the
   kick device failed from enable with 0.0003 uA, while the supply ramp still
   started it in 4.7 us.

Start-up bench variable
   An operating point ahead of the bench's loop moved the running worst case
   out of the plot that every pass can read, so the figure could not be
   computed. It is kept in the const plot.

Supply ramp from zero
   The wake bench first ramped vdda from 0 V. At ss the operating point at 0 V
   did not converge once the drawn discriminator was in the circuit (source
   stepping and the transient operating point both failed). The bench now
   starts at full supply, drops vdda to 0 and ramps it up again with enable
   low, which covers the same case.

Time step at ss in the supply step bench
   The supply step bench stopped with 'timestep too small' at 20.7 us in an
   extracted npn13G2 at ss with a first tran argument of 0.1 ns. With 0.2 ns
   it runs through. signoff reported the first run as not measured.

Overload charge
   The 25 fF overload injector delivered only 46.6 fC within 50 ns of its
   step, because the overload pulls the sensor node down by about 250 mV. The
   bench reads the injected charge 200 ns after the step (49.5 fC).

Operating point of mismatch samples
   In CI on commit 5cb64d0, 3 of the offset bench's 30 mismatch samples
   stopped at their operating point ('timestep too small' at the initial
   time point in the replica's npn13G2), and in CI on commit 1c2f761, with the
   replica taken back to the one of commit 1d27afc, sample 5 stopped the same
   way. CI's earlier runs on the circuits before the sensor bias and vddd
   changes had no such failure. A failed sample voids the threshold offset
   row, so CI fails. The deck solved a second operating point from scratch
   after resetting the circuit to move its threshold ramp. It now moves the
   ramp with alter after the first operating point, so the transient starts
   from that solution: samples 1 to 5 then run, sample 5 with 0.109 fC, and
   samples 1 to 4 give the figures of CI's run. The faster replica then
   stopped the same way in sample 23 of 30, at the very first operating
   point, before any alter, with dynamic and true gmin stepping and source
   stepping all failing; more iterations (itl1 2000) or 100 gmin and source
   steps did not help. Two repairs in the replica: its npn13G2 runs without
   self-heating (1.5 uW warms it by millikelvins, and the model's thermal
   node stalled the Newton steps: with it off, the old gain deck with its
   reset solved under the planted bias fault on the slower replica), and a nodeset starts
   its base at 0.67 V, which solves sample 23 (-0.017 fC). The 30 samples
   then give a sigma of 0.0486 fC (runs of the offset bench alone on commit
   156a742, sample 23 rerun with the nodeset of commit e8d3a62).

Operating point of a sample after the discriminator's substrate tie
   With a substrate tie added in the middle of the discriminator's
   second-stage row, the extracted netlist lists the discriminator's devices
   in another order, and the mismatch draws follow that order. Sample 4 of
   CI's draw then found no operating point at tt (an npn13G2's temperature
   function received NaN, and every stepping method failed), with the
   replica's nodeset alone. The offset bench now starts Q1's base and pre_out
   near their levels at tt, and sample 4 gives 0.025 fC before trim and
   0.006 fC after (the sample's deck from CI on commit 6a0f8d0 rerun alone
   with the nodeset).

Trip from a DC sweep
   A first fast offset deck swept th_global in DC through the trip. The
   sweep stopped at the hysteresis fold, where disc_out jumps: Newton found
   no solution at the next point, gmin and source stepping failed, and the
   transient operating point stopped in the replica's npn13G2 ('timestep too
   small'), two minutes into the sample. The trip now comes from a transient
   in which th_global falls at 10 mV/us with a 5 ns largest step, stopped at
   the hit.

Operating point at another trim code
   The trim search first ran one transient for each trim code, each from its
   own operating point. In sample 1 of CI's draw the operating point at code
   -2 stopped in the replica's npn13G2 ('timestep too small', every stepping
   method failed), after codes -4 and -3 had solved. The search is now one
   transient from the first operating point, stopped and resumed, with the
   trim word moved by alter. Altering the trim sources' DC values in a stopped
   transient stopped ngspice at vdda ('timestep too small'), because the step
   had no breakpoint; the sources are PWL and each change is a 1 ns edge.

A hit kicks pre_out
   When the discriminator fires on the slow threshold ramp, pre_out falls
   11 mV within 0.3 ns, rises 10 mV over the next 40 ns, and then undershoots
   by up to 3.5 mV for about 3 us (tt, nominal, offset bench on commit
   141d254). The input pair's capacitance carries the tail's step into the
   preamplifier output, and th_global, fed through 10 kohm, is kicked in the
   same way. Each trip of the search came after the last one's kick, so code
   +1 read as 0.67 mV instead of 1.2 mV, and the 1 fC gain pulse lowered
   the next trips by 2 to 3 mV. Each trip is now the threshold at the hit
   less pre_out 40 ns before it, over the operating point's baseline, and the
   gain pulse comes last. The kick itself is a property of the circuit that
   this work leaves as it is: for about 3 us after a hit the threshold seen
   by a small pulse is up to 3.5 mV (0.07 fC) higher.

Linearity and start-up step sizes
   The linearity bench ran 23.5 us at a 0.2 ns largest step, 20 minutes of
   one core at ss on a shared machine. A 2 ns largest step with the default
   error tolerance raised the 0.2 fC height by 3.6% and the 1 fC gain by 1%,
   because the tolerance let about 0.3 mV of error through each 5 ns rise. A
   5 ns largest step with trtol=0.02 gives every figure within 0.03 mV of
   the 0.2 ns run (INL 1.1668 against 1.1622% at ss, extracted) in 150 s.
   The start-up bench at a 10 ns largest step gives 3.622 against 3.629 us
   at ss in 95 s instead of 744 s.

Baseline drift step size
   A pulse train on a spare node, to force a time point every 20 ns through
   the wake-up only, stopped the baseline drift bench at 5.18 us in the
   replica's npn13G2 ('timestep too small'), because each forced point
   restarts the integration at first order with a cut step. trtol=0.02 with
   a 0.2 us largest step runs at every corner and under the planted hold
   fault (1.78, 2.86 and 4.11 mV at ss, tt and ff), in 78 to 104 s instead
   of about 500 s. At tt the drift is 6 to 7 uV, which signoff took for a
   figure without its unit's prefix, so the row lists drift_mv as printed.

Whole-circuit run time
   The function, wake and power benches take 707, 652 and 727 s of one core
   (function and wake at ss, power at tt) on a shared machine, over the
   8 minutes aimed at. Each 25 ns clock period costs about 45 time points,
   because each edge's breakpoints cut the step to a tenth of the edge and it
   has to grow back, at about 14 ms a point at ss, so the 640-cycle wake
   alone costs about 400 s. Step control does not shorten them, and the KLU
   solver gave 794 s of one core for the function bench at ss. They stay
   open (signoff/pending).

Stability bench threshold
   With the decoded trim in place, the stability bench at ss stopped after
   its reset with the threshold 6 mV over the baseline: gmin and source
   stepping and the transient operating point failed in the replica's
   npn13G2, in 12 minutes of one core, and a nodeset holding disc_out low
   did not help. At 10 and 20 mV over the baseline the operating point
   solves at ss, and at 10 mV at tt and ff too (82.9, 79.3 and 77.5 deg at
   ss, tt and ff, runs outside CI on commit 6a57340). The bench now sets
   the threshold 10 mV over the baseline. Under the planted replica fault
   in run R, the same operating point at tt stopped the same way, while the
   fault's run at ss gave a replica margin of -44.7 deg. signoff did not
   count the fault as caught, because the row had no value at tt. With the
   threshold 20 mV over the baseline the clean bench solves at tt, ss and ff
   (79.2, 82.9 and 77.4 deg) and the faulted one at tt and ff (-56.2 and
   -58.7 deg), but the faulted run at ss had not solved after 2.5 minutes
   of one core when this note was written; the bench stays at 10 mV and the
   fault is pending. In CI on commit 6a0f8d0, whose extracted discriminator
   lists its devices in another order, the faulted run at 10 mV solved at tt
   and ff (-56.2 and -58.7 deg) and found no operating point at ss.

Start-up bench at ff
   At a 10 ns largest step the start-up bench at ff stopped at 1.68 us in
   one of Q1's npn13G2 instances ('timestep too small'); at 2 ns it runs
   (0.977 us at ff), at 313 to 335 s of one core at each corner in run R.

Replica nodeset on lift
   ngspice prints 'Nodeset on non-existent node - xdut.xreplica.lift,
   ignored', because the .nodeset line in necpix_replica comes before the
   devices that make lift, so only the base and collector nodesets act.
   Moving the line after them removes the warning; it has not been run on
   the long benches and is left as it is.

Operating point under the planted bias fault
   In the same CI run the gain bench under the planted ina mirror fault
   stopped at its operating point at tt ('timestep too small'), so that
   fault was not counted as caught. The gain deck reset the circuit and
   solved a new operating point for each pulse with the threshold moved. Run
   without the reset, with the threshold source altered to its new level,
   the first transient's operating point still failed there, although the
   operating point just before it, with the threshold at 1.1 V, had solved.
   The threshold now starts every transient at the level of that first
   operating point and moves to its own level in the first 100 ns, 0.9 us
   before the pulse. The faulted run then solves at tt (37.7 mV/fC), the
   fault is caught at ss (34.08 mV/fC against 35), and the clean runs give
   47.6, 43.0 and 51.9 mV/fC at tt, ss and ff (runs of the gain bench alone
   on this change, schematic). Why the transient's operating point fails at
   the lower threshold is not known.
