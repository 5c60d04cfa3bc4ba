Design review
=============

The plan of the macro was reviewed before any circuit was designed. Each
finding below was shown with a failing case, and the plan was fixed before the
first cut. The table gives the case, its severity, the fix taken, and the test
or run that covers it. Run A is the CI run of commit 0dfaded on the
schematics; run B is the timing of each bench at tt on commit c4d59d1,
whose circuits are the same.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the feedback PMOS gate at a fixed voltage, a pulse raises its
       source-gate voltage, so a 0.3/5 um device set to 48 nA carries 226 nA
       at +165 mV. Time over threshold at 2.5 fC shrinks by a factor of two
       to three and the 4 fC linearity reaches 5.4%.
     - serious
     - Mfb's gate comes from the diode-connected Mref whose source sits on
       the preamplifier output and which carries ifb = (Ib + Idis)/10 from the
       replica, with a small capacitor from gate to output. Mfb saturates at
       Ib + Idis during a pulse.
     - Not covered by the linearity bench, whose run A showed the miss: the
       slope at mid-fall grows with charge (0.65, 1.07 and 1.70 mV/ns at tt
       for 0.5, 1 and 2.5 fC). Mfb is in weak inversion below about 80 mV of
       pulse height, and its gate lagged pre_out across Cref (M3 and P3
       below). Covered since by the tot_linearity row, every corner
   * - R2
     - A plain inverter after the input mirror trips at 0.56 to 0.60 V while
       the mirror diode moves from 0.60 V (ss) to 0.83 V (ff), so disc_out
       rests high at one corner or never fires at another.
     - serious
     - The second stage is a PMOS matched to the mirror diode with an NMOS
       current-sink load, so its trip tracks the mirror, followed by a small
       hysteresis and a logic inverter.
     - function bench, every corner. Run A: met at tt and ff; at ss 0.2 fC
       gives no hit, open in ``signoff/pending``
   * - R3
     - At ff and 60 C an off NMOS leaks about 5 nA/um, so an unheaded
       follower, the discriminator tail and a base held at VBE draw about
       107 nA against 100 nA.
     - serious
     - PMOS headers on the follower and the discriminator, the preamplifier
       output clamped to vss, the coupling node left floating below VBE, no
       floating gate.
     - power bench at ff, powered down, block by block. Run A: 5.2 nA
   * - R4
     - Arming on the synchronised disc_out cuts a hit that began up to 50 ns
       before arming, and a threshold below the baseline holds disc_out high
       so that the macro never arms.
     - serious
     - armed rises at count expiry whatever disc_out does. A latch passes
       armed only while disc_out is low and hit is disc_out and the latch, so
       a pulse under way at arming is dropped whole.
     - logic bench against its reference model (disc_out rising 60 to 2 ns
       before arming and 2 to 60 ns after it, disc_out high through expiry),
       no failure; function bench (2.5 fC 20 ns before arming), no hit at
       any corner in run A
   * - R5
     - A wake count of 0 arms about 100 ns after enable while the baseline
       is still moving, 4095 cycles wake later than 100 us, and a count that
       changes at the sampling edge reads as a mix of bits.
     - serious
     - The count is sampled on the synchronised enable edge and clamped to
       WAKE_MIN and 3968 cycles. wake_count must be static from 100 ns before
       enable rises until armed.
     - logic bench (counts 0, 1, WAKE_MIN - 1, WAKE_MIN, WAKE_MIN + 1,
       1600, 3968, 3969, 4095), no failure; wake bench with wake_count 0,
       every corner. Run A: armed at 16.1 us, baseline settled at 12.4 us
       at ss, no hit
   * - R6
     - The kit draws a 10% area mismatch for each npn13G2 instance. One
       instance gives 2.8 mV of VBE sigma and 0.064 to 0.071 fC of threshold
       offset against 0.06 fC.
     - serious
     - Q1 is four separate instances, with their collector-base capacitance
       counted in the feedback capacitance.
     - offset bench, 30 samples at tt, printing the baseline and the
       discriminator's own offset. Run A: 0.058 fC, after the three attempts
       under Threshold offset from the feedback in Design failures
   * - R7
     - The discriminator pair adds about 90 fF on the preamplifier output,
       so the gain at ss falls to 34.8 mV/fC with a 22 fF feedback capacitor.
     - serious
     - Effective feedback capacitance near 16 fF, every load on the output
       counted, the follower gain budgeted at the pulse peak. The first cut
       went further, to 13.7 fF (a 3 fF cap_cmim with the Q1 instances' Cbc
       and the Mfb junctions), because at rest Mfb is a resistor and the
       pulse loses part of its height while it rises.
     - gain bench at every corner, with the discriminator and wire loads,
       printing the preamplifier and output peaks. Run A: 46.8 mV/fC at ss
   * - R8
     - The 1/9 weight of th_local holds only near th_local = th_global.
     - minor
     - th_local is limited to th_global +-50 mV, and the datasheet gives
       the measured weight. The pair is not degenerated.
     - th_local bench on the extracted discriminator (signoff/disc.toml),
       every corner, in the datasheet's run G. The weight runs from 0.079 at
       -50 mV to 0.151 at +50 mV at ss and from 0.088 to 0.138 at ff
   * - R9
     - A whole-circuit run takes about 4.5 s of one core per simulated
       microsecond, so two passes to set the threshold double the longest
       benches.
     - minor
     - The threshold is set in the same pass (stop, alter, resume), and the
       longest bench is budgeted at 7 minutes of one core.
     - Wall time of each bench at tt in the datasheet's Verification
       section (the datasheet's run F, eight runs sharing the cores): at most
       1009 s (linearity); run B, one core: at most 154 s
   * - R10
     - A fixed 0.2 V step on the 5 fF injection capacitor gives 1.099 fC at
       ss and 0.910 fC at ff.
     - minor
     - The step is scaled at each corner by the injection capacitance
       measured in the same deck, and the injected charge is printed.
     - gain and linearity benches at every corner, printing the charge.
       Run A: 0.997 fC at every corner for 1 fC

Review of the first cut
-----------------------

The first cut was reviewed again once it ran, against the same requirements.
Each case below was measured on the first cut, and each fix was run again on
the macro as it now stands. Run E is the CI run (``bash .ci/run`` on a clean
clone) of commit a70276e, with the preamplifier and the discriminator extracted
from their layouts; run D is the crossed-corner run of
``scripts/crossed_corners.sh`` (``make crossed``), made bench by bench while the
circuits were being closed, as the table below it says.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The gain, noise, linearity and offset benches parked th_global at
       1.1 V, which turned the input pair's pre_out device off and removed its
       load from pre_out. With the threshold 6 mV above the baseline the tt
       gain was 47.2 mV/fC at aout against 51.1 parked (-7.6%).
     - serious
     - Every bench sets th_global, with th_local tied to it, 0.1 fC above the
       settled baseline from the pre_out gain of a 1 fC pulse taken with the
       threshold 6 mV above it, and the discriminator fires on every pulse.
       The stability bench sets it 6 mV above the operating point.
     - gain, noise, linearity, offset, stability and function benches, every
       corner. Run E: 41.9 mV/fC at aout at ss, the worst corner
   * - C2
     - 0.2 fC at ss peaked 9.9 mV over the baseline against a threshold
       6.2 mV over it and stayed above it for 13.6 ns. The discriminator's
       first stage swung 37 mV and its second stage reached only 0.37 V, so no
       hit was issued.
     - serious
     - The pre_out device now drains into the mirror diode and the threshold
       devices into the first-stage output, where one clamp finger of eight
       holds the rest state about 40 mV from the trip and lets the firing side
       swing. The tail is 12 uA and the second stage 3 uA (14.7 uA in all at
       tt, of the spare power). The layout keeps the first-stage nodes at 21
       to 28 fF, and the hysteresis is 0.1 uA (about 1.3 mV). The baseline
       no longer falls after the threshold is set: a
       switch across Rs holds the sensor at vdda for a few microseconds after
       enable, so the coupling capacitor no longer drifts back through Rs.
     - function bench at every corner, printing the 0.2 fC pulse's peak over
       the threshold and time above it. Run E: 0 errors at every corner; at ss
       0.2 fC peaks 5.6 mV over the threshold, stays above it 27 ns and
       gives a 57 ns hit
   * - C3
     - The threshold offset held by 4% on CI's draw (0.0577 fC), and repair C1
       raised it by the gain ratio to 0.063 fC.
     - serious
     - The bias core, the replica's summing mirror and Mfb were sized for the
       baseline spread (Design failures: Bias current spread, Baseline spread
       from the feedback current). The baseline sigma fell from 3.2 to
       2.2 mV, and the discriminator's own offset is 1.9 mV against 1.8.
     - offset bench, 30 samples at tt. Run E: 0.049 fC
   * - C4
     - The startup bench passed a bias that never started, because a final
       current near zero is also within 5% of itself.
     - minor
     - The bench prints each final unit current and fails the figure when
       one is under half of its 1 uA.
     - startup bench, every corner; a scratch copy without the kick device
       failed with 0.0003 uA and 1000 us
   * - C5
     - ENC left out the shot noise of the 1 nA sensor leakage, because an
       ideal current source is silent in .noise.
     - minor
     - A resistor held at 0 V has its noise current copied into the sensor
       node by a noiseless current-controlled source, scaled to 2qI at the
       corner's temperature, so the operating point does not move.
     - noise bench, every corner. Run E: 9.0 e- of 138 e- at tt
   * - C6
     - With vddd and clk on, enable high and vdda off, the sequencer counts
       and arms while disc_out is low. When vdda then ramps, the preamplifier
       starts with its base discharged, its output goes to the rail, and hit
       stays high for tens of microseconds. If vddd also ramps with enable
       high, the sequencer is never cleared.
     - serious
     - enable must be held low until vdda, vddd and clk are valid (Ports
       table). The wake bench ramps vdda with enable low before the wake-up.
     - wake bench at every corner, row wake_no_hit. Run E: 0 hits at every corner

C2 and C6 are the two cases of a second reading of the plan. Both held for the
plan, and both are fixed as above.

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at the crossings of the
specification's ranges (run D): slow MOS at 1.14 V and 60 C (ss_hot), fast
MOS at 1.14 V and 60 C and at 0 C (ff_low_hot, ff_low_cold), and the
resistors, capacitors and HBT at the opposite extreme of the MOS devices
(ss_passive_bcs at 1.14 V and 0 C, ff_passive_wcs at 1.26 V and 60 C).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench (block)
     - ss_hot
     - ff_low_hot
     - ff_low_cold
     - ss_passive_bcs
     - ff_passive_wcs
     - Commit
   * - stability, least margin (preamplifier, replica), deg
     - 81.7
     - 89.7
     - 81.8
     - 64.3
     - 87.6
     - d43d861
   * - startup, us (bias)
     - 2.61
     - 1.32
     - 1.46
     - 2.26
     - 1.59
     - 1a49a7a
   * - gain at aout, mV/fC (preamplifier, driver)
     - 42.4
     - 50.0
     - 50.5
     - 47.1
     - 45.5
     - 7bcaa3c
   * - wake, baseline settled within 5 mV after enable, us
     - 11.7
     - 9.3
     - 6.3
     - 7.4
     - 10.2
     - 9ae9bbb
   * - disc_delay, delay at 5 mV of overdrive, ns (discriminator)
     - 12.2
     - 9.7
     - 10.3
     - 11.3
     - 10.6
     - 7bcaa3c

One crossing failed. At slow MOS with best-case resistors, capacitors and HBT
the replica loop had 44.5 degrees of phase margin against 45, with the sixteen
copy fingers that the threshold offset asked for on its gate node. The
level-sense tail and the gate diode were doubled (Design failures: Replica
margin at a crossing), and the table gives the margins after that change. At
the fast MOS, 1.14 V and 60 C the replica's summing mirror sat below 4 Ut of
drain voltage, which cost loop gain but no row; it was lengthened (Design
failures: Summing mirror headroom). The slowest settling, 11.7 us at ss_hot,
sets WAKE_MIN: 640 cycles (16 us) leave 36% over it. The table's wake and
start-up crossings ran before the last changes to the discriminator, and its
disc_delay crossings before the hysteresis was halved. All five crossings
were run again on the finished macro (commit c8abd7e, the datasheet's run H),
with the function bench added: every row held, with 64.2 deg of least phase
margin, 42.0 mV/fC of least gain, no function error, no hit while waking,
11.7 us of slowest settling, 2.9 us of slowest start-up and 12.5 ns of
longest discriminator delay, each at its worst crossing.

Review of the finished macro
----------------------------

The finished macro, with every row of the specification met, was reviewed by
reading its circuits, benches, layouts and documents, with short runs at tt on
the extracted core. The plan that followed (A baseline that holds) was then
reviewed against the requirements alone. Run J is ``bash .ci/run`` on a clean
clone of commit 1c2f761 with the preamplifier and discriminator extracted. Run
N is the supply bench at tt, ss and ff on the circuits of commit 5cb64d0,
whose replica was later taken out. Run L is the function bench at ss with
vddd at 1.26 V and at 1.14 V on commit b18951e, with a replica that was later
taken out. Run M is the gain bench at tt at 20 and 30 C on the circuits of run J.
Run O is ``bash .ci/run`` on a clean clone of commit b2c2294, with the
NMOS-sense replica; run O1 is the same on commit 7089aa0, which differed only
in the noise and model decks. Run Q is the supply bench at tt, ss and ff on
the circuits of commit 7089aa0.
Run K is single benches outside CI while designing, each with its commit. Run
P is the function bench at ss with vddd at 1.26 V and at 1.14 V on the
circuits of commit 7089aa0, whose replica has the NMOS level sense, the off
state of commit b18951e, the npn13G2's self-heating off and nodesets.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - vdda falling 5 mV in 100 ns while armed raised pre_out 5.85 mV
       against a 5.2 mV threshold, and disc_out stayed high 0.79 us. Rising,
       pre_out dipped 5.25 mV for 1 us.
     - serious
     - Rs is replaced by a diode-connected PMOS carrying the sensor's
       leakage (P1), so the step no longer reaches the input through Rs and
       Cc. That left a rising 10 mV step lifting pre_out 6.9 to 12.3 mV
       about 3 us later through the replica loop, whose collector followed
       vdda. The replica's collector is now sensed by an NMOS on a diode
       lift, so it rests at a level set from ground (Design failures,
       Supply step through the replica).
     - supply_step row, every corner. Run O: no error at tt, ss and ff;
       pre_out moves by at most 0.56 mV at either edge of a step. Run J,
       before the NMOS sense: 2 errors at ss
   * - M2
     - 48 fC was followed by -15.8 mV at pre_out, below -5 mV for 3.2 us,
       and 0.5 fC 1 us later gave no hit.
     - serious
     - The same sensor bias. The charge left on Cc no longer returns through
       a 1 Mohm resistor.
     - overload row, every corner. Run O: one hit, undershoot 0.8 to
       1.3 mV, 0.2 fC hits 1 us after the time over threshold
   * - M3
     - Mid-fall slope 0.60, 0.94 and 1.56 mV/ns at 0.5, 1 and 2.5 fC (tt),
       while R1 was recorded as covered.
     - serious
     - The ifb cascode moved into the preamplifier beside Cref (P3). Below
       about 80 mV a pulse still decays with Cf Ut/Idis, which the datasheet
       states.
     - tot_linearity row, every corner, 1 to 4 fC with 10 fC printed. Run O:
       1.25 to 1.39%
   * - M4
     - The baseline moves -0.98 mV/K and aout -0.40 mV/K, so 3.5 K of
       cooling after calibration held disc_out high.
     - moderate
     - th_global is set by a threshold scan on hit, not through aout, and the
       datasheet gives the drift and the recalibration it implies. A
       baseline-tracking threshold generator is left to the matrix edge.
     - Run M: -0.98 mV/K at pre_out, 0.018 fC/K with th_global fixed
   * - M5
     - The power-down current at ff rose from 6.4 to 22.6 nA with vddd at
       1.14 V instead of 1.26 V.
     - minor
     - vddd is a corner parameter, 1.14 V at ss and ff, and every bench
       feeds vddd, enable, the clock and wake_count from it.
     - powerdown_current row at ff with vddd 1.14 V, and the current 2 to
       4 us after a spill. Run O: 49.9 nA, and 73.4 nA after a spill (the
       NMOS sense's foot switch adds about 18 nA; Design failures, Leakage
       of the sense's foot switch)
   * - M6
     - The nets between the blocks carried no wire load, while ifb's
       capacitance sets the discharge.
     - minor
     - Estimated loads from a floorplan of the assembly, with its placement
       and lengths, in spice/necpix_wires.sp, which necpix_analog
       instantiates. ifb no longer leaves the preamplifier.
     - every row on necpix_analog. Run O
   * - M7
     - The untrimmed offset holds on CI's draw (0.0486 fC) but another draw
       gave 0.0619 fC, and four draws pool to 0.050 fC.
     - serious
     - Open. The shares at tt (Design failures, Untrimmed offset on other
       draws) put 1.76 mV on the discriminator and 2.11 mV on the baseline,
       1.65 mV of it from the devices that set the feedback current. Three
       attempts (Mref at four and at 1.8 times its area, the replica's
       summing mirror at four times) were taken back for unsolved samples or
       a false hit while waking. On the draws run, the threshold trim takes
       the dispersion under 0.006 fC.
     - threshold_offset and trimmed_offset rows on CI's draw; three draws
       with other seeds, run T, with the figures in the README; pending as
       threshold_offset_draws
   * - M8
     - At ss with vddd 1.26 V the hits were 175, 240 and 237 ns for 0.2, 1
       and 2.5 fC against 57, 112 and 162 ns with equal supplies.
     - moderate
     - The discriminator alone does not depend on vddd (1.3% at most). The
       replica's off state follows enb, so its start, and the baseline's
       settling, depend on vddd. A replica whose collector is held at vdda
       from a vdda inverter when off, with a PMOS that charges its base at
       enable, closed it. It first stopped ngspice in 3 of 30 offset samples
       and was taken out; with the npn13G2's self-heating off and nodesets
       on the replica (Design failures, Operating point of mismatch
       samples) it is back, beside the NMOS level sense of M1.
     - release_supply row of signoff/disc.toml at both vddd values, every
       corner (discriminator alone). Run P, the whole circuit at ss: 40.1,
       98.8 and 163.9 ns at vddd 1.26 V against 40.7, 99.3 and 164.6 ns at
       1.14 V
   * - P1
     - A PMOS with its gate on its source carries picoamps, and one with a
       fixed gate is a current source; a diode-connected PMOS works only in
       a narrow window of sizes.
     - serious
     - The diode-connected element is 1/0.2 um, chosen from runs at three
       corners: 0.171, 0.267 and 0.062 V of drop and 34.9, 30.8 and
       33.6 Mohm at 1 nA at tt, ss and ff, 2.5 fF from vdda to the sensor
       extracted.
     - supply_step and overload rows; element runs listed in Design failures
   * - P2
     - A hold switch to vdda left the sensor 0.16 to 0.37 V above the
       element's level and pre_out 1 mV high for half a millisecond.
     - moderate
     - The switch holds the sensor at a copy of the element, 400 times its
       width, carrying 400 nA from the replica. The copy's level is within
       -8 to +5 mV of the element's.
     - baseline_drift row, arming to 1 ms after enable, every corner: 0.025,
       0.089 and 0.33 mV at tt, ss and ff in run O; the planted
       hold_sink_length fault, 2.85, 1.77 and 4.08 mV in run K on commit
       7089aa0
   * - P3
     - Mfb carried 52 nA at the top of a 300 mV step against 45 nA at DC,
       and more with every fF on ifb, because ifb lags pre_out across Cref.
     - serious
     - The ifb cascode sits in the preamplifier, so the wire from the replica
       ends on its source. ifb keeps 3.7 fF to fixed nodes in the extracted
       layout against a 60 fF Cref. No cascode on Mfb.
     - tot_linearity row with the extracted preamplifier. Run O
   * - P4
     - A signed trim from one set of units has unequal steps.
     - serious
     - necpix_trim has one set of units for each sign, 0.3/15 um on the
       first stage's output and 0.3/12 um on the mirror diode, so that the
       two signs' steps agree within 4.4% at every corner (0.750 and
       0.740 mV at tt, 0.678 and 0.649 at ss, 0.848 and 0.856 at ff). Code 0
       with either sign bit is one zero. Small sign switches (0.3/0.6 um)
       keep the delay at code 0 near that without the trim: 13.45 ns at ss
       extracted, against 13.0 ns before the trim and 13.73 ns with
       0.5/1 um switches.
     - trim_range, trim_step_largest and trim_step_smallest rows at every
       corner, the delay row at codes -15, 0 and +15, and the planted
       trim_bits_exchanged fault. Run R
   * - P5
     - vddd could not be added to the corners in the project's configuration.
     - wrong as stated
     - vddd is a parameter of the locked corners, which signoff accepts.
     - every bench reads {vddd}. Run O
