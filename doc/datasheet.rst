necpix charge front-end
=======================

necpix is a power-pulsed charge front-end hard macro for one pixel of a
monolithic SiGe pixel detector chip in IHP SG13G2. It integrates the electrons
that the sensor collects, gives an analog pulse proportional to their charge
and a digital hit whose length grows with it, and powers down between spills.
An npn13G2 common-emitter preamplifier integrates the charge on a small
feedback capacitance. Its feedback resistor is a PMOS biased at a few nanoamps
through a diode-connected reference on the output, so the same device carries
the input transistor's base current and removes each pulse at a bounded
current. A source follower drives the analog output, an NMOS-pair
discriminator compares the preamplifier output with the threshold, and a
switched bias generator with its own start-up feeds every block. A synchronous
sequencer powers the analog blocks up and masks hits until a programmed wake
count has expired.

Block diagram
-------------

::

     vdda -- Ms --+
                  sensor -- Cc --+
                                 |   +-------------------+  pre_out  +-------------+  disc_out
                                 +-->| necpix_preamp     |-----+---->| necpix_disc |----------+
                                     | Q1 (4 npn13G2),   |     |     +------^------+          |
                                     | Cf, Mfb, Mref     |     |            | th_global,      |
                                     +---------^---------+     |            | th_local        |
                                               | ifb           |                              |
                                     +---------+---------+  +--v------------+                 |
                                     | necpix_replica    |  | necpix_driver |--> aout         |
                                     +---------^---------+  +------^--------+    (200 fF)     |
                                               | ina               | vbn                      |
                                     +---------+-------------------+------+   en, enb  +------v-------+
                                     | necpix_bias (switched, start-up)   |<-----------| necpix_seq   |--> hit
                                     +------------------------------------+            +------^-------+
                                                                             enable, wake_count, clk

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Block
     - Function
     - Current at tt (uA)
   * - necpix_bias
     - Beta-multiplier reference with a start-up latch and enable switches.
       It gives the load, follower, tail and nanoamp references, and pulls
       every bias gate to its rail when off.
     - 1.93
   * - necpix_replica
     - A scaled copy of Q1 whose base current, with a discharge current,
       becomes the feedback current ifb. It tracks beta and temperature, and
       sinks the 400 nA of the sensor hold copy. An NMOS on a diode lift
       senses its collector, which rests 0.42 to 0.69 V above ground, so a
       vdda step does not move it.
     - 1.60
   * - necpix_preamp
     - Q1 as four npn13G2 instances, PMOS load, feedback cap_cmim, feedback
       PMOS Mfb with its gate diode Mref on pre_out and the cascode of its
       current ifb, coupling cap_cmim Cc, the diode-connected PMOS Ms that
       biases the sensor, and the switch that holds the sensor at a copy of
       Ms after enable
     - 15.36
   * - necpix_driver
     - NMOS source follower into aout with its sink and a PMOS header
     - 9.39
   * - necpix_disc
     - NMOS pair (pre_out against th_global and th_local), PMOS mirror, a
       second stage whose trip tracks the mirror, hysteresis, an inverter and
       a PMOS header
     - 14.63
   * - necpix_seq
     - Enable synchroniser, 12-bit wake counter with a clamped count, bias_en,
       armed and the hit latch (SystemVerilog)
     - logic

The currents are those of the power bench in run O (the Verification section
lists the runs).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - sensor
     - in
     - Sensor cathode, biased from vdda by a diode-connected PMOS inside the
       macro that carries the sensor's leakage
   * - th_global
     - in
     - Global threshold, 0.6 to 1.1 V, absolute
   * - th_local
     - in
     - Local threshold for trimming, th_global +-50 mV. Its weight is 1/9 near
       th_global and 0.08 to 0.15 over the range (see Thresholds)
   * - enable
     - in
     - 1 powers up. 0 powers down and clears the sequencer at once. Must be
       held low until vdda, vddd and clk are valid
   * - wake_count[11:0]
     - in
     - Clock cycles from the bias turning on to arming, clamped to 640 and
       3968. Static from 100 ns before enable rises until armed
   * - trim[4:0]
     - in
     - Threshold trim, sign (trim[4], 1 lowers the threshold) and magnitude
       (trim[3:0]) in steps of about 0.012 fC; 0 leaves the threshold as it
       is without the trim. Static under the rule of wake_count, held by the
       pixel's configuration register (see Threshold trim)
   * - clk
     - in
     - 40 MHz
   * - aout
     - out
     - Pulse proportional to charge, into 200 fF
   * - hit
     - out
     - Discriminator output, masked until armed
   * - vdda, vddd
     - supply
     - Analog and logic supplies, 1.14 to 1.26 V
   * - vss
     - ground
     - Common ground and substrate

Operation
---------

Power-down
   With enable low every bias is off, the follower and discriminator headers
   are open, pre_out and aout are held at vss and hit is 0. Ms keeps the
   sensor one PMOS drop under vdda, and the coupling node floats below Q1's
   base-emitter voltage. The macro then draws 49.9 nA at ff and 60 C with
   vddd at 1.14 V, of which 28 nA is the replica's, mostly the leakage of
   its level sense's foot switch, and 1 nA the sensor's leakage through Ms;
   3.1 nA at tt. 2 to 4 us after a spill it is still 73.4 nA at ff and 33.8 nA at tt while the nodes discharge (power
   bench, run O).

Wake-up
   When enable rises, bias_en rises on the third clock edge, through a
   two-stage synchroniser, and wake_count is sampled on the same edge. The
   bias starts within 2.2 us (3.4 us at ss), the replica delivers the feedback
   current, and a switch holds the sensor at the level of a copy of Ms, 400
   times its width and carrying 400 nA, for about 9 us while Mfb restores
   the coupling node, so the sensor is released at its own level. The baseline settles within 5 mV of
   its final value 4.9 us after enable at tt and 9.4 us at ss (run O). armed rises
   when the clamped count expires, whatever the discriminator is doing. The
   clamp at WAKE_MIN (640 cycles, 16 us) is the slowest settling seen plus
   25% or more, so no setting arms on a moving baseline, and the clamp at 3968
   cycles keeps the wake-up under 100 us. The recommended wake_count is 1600
   (40 us). The least count that would be safe without the clamp is given in
   the Further figures table.

Thresholds
   Both thresholds are absolute voltages. The system sets th_global by a
   threshold scan on hit: with a fixed test charge, or with none, th_global
   is stepped, the hits are counted at each step, and an erfc fitted to the
   counts (model/scurve.py) gives the 50% point and the noise. The baseline
   is the point where noise hits set in, and th_global is placed the wanted
   charge above it, as in the threshold calibration of the FASER front-end
   (Martinelli et al., section 4.1). aout is not used for this, because the
   follower's offset drifts with temperature against pre_out (-0.40 against
   -0.98 mV/K, run M). The benches set th_global 0.1 fC above the settled
   baseline (about 5 mV at pre_out). The trip point at pre_out is (8 th_global + th_local)/9 near
   th_local = th_global. Further away the weight of th_local grows with
   th_local, because the th_local device takes more of the tail current as
   its gate rises, so a trim of -50 and +50 mV moves the trip by -3.9 and
   +7.5 mV at ss where a fixed 1/9 would give 5.6 mV each way.

Hits
   A charge Q raises pre_out by about Q/Cf. Mfb's gate follows pre_out
   through Mref, so Mfb saturates and removes the charge at a bounded current,
   and the pulse returns to the baseline in a time that grows with Q. The
   latch of the sequencer passes armed only while disc_out is low, and hit is
   disc_out and the latch, so a pulse that is under way at arming is dropped
   whole and never cut short. A charge that arrives earlier before arming than
   the discriminator's delay gives no hit. A falling enable clears bias_en,
   armed and the latch at once.

Temperature
   The baseline at pre_out falls 0.98 mV/K with Q1's VBE, while th_global
   stays where it was set, so the threshold's charge grows by 0.018 fC/K
   (113 e-/K) on warming and falls as much on cooling (tt, gain bench at 20
   and 30 C, run M). A threshold set 0.1 fC above the baseline holds within
   0.02 fC over 1 K, and 5.5 K of cooling brings it to the baseline, where
   noise fires it. th_global must be scanned again whenever the temperature
   has moved by more than about 1 K since the last scan.

Supplies
   enable must stay low while the supplies ramp. With enable high and vdda
   still off, the sequencer would count and arm, and the preamplifier would
   then start with its base discharged, so its output would sit at the rail
   and give a hit for tens of microseconds. With vddd ramping and enable high,
   the sequencer would never be cleared. vdda no longer reaches the input
   through a resistor, and the replica's collector rests at a level set
   from ground by its NMOS sense, so its loop need not follow vdda. 1 mV of
   ripple on vdda equals at most 0.97 aC at tt and 1.34 aC at any corner
   from 10 kHz to 10 MHz, under 1.5% of the 0.1 fC threshold: pre_out is
   26 to 35 dB under the ripple at tt and 22 to 50 dB under it over the
   corners (supply bench at 10 kHz, 100 kHz, 1 MHz and 10 MHz, run Q). A
   10 mV step of vdda in 100 ns, either way, gives no false hit at any
   corner, and 0.2 fC arriving 300 ns into the step still hits (supply step
   row, run O).

Threshold trim
--------------

trim[4:0] moves each pixel's trip in 31 steps, so that one th_global serves
a matrix whose pixels differ by their mismatch. necpix_trim is a current DAC
of unit NMOS sinks on vbn with one set of units for each sign. A positive
code sinks current from the discriminator's first-stage output and raises the
charge at which the pixel fires, and a negative code sinks it from the mirror
diode and lowers it. The same current moves the trip about 1.27 times as far
on the output as on the diode, so the raising units are 0.3/15 um and the
lowering units 0.3/12 um (about 70 and 85 nA at tt). Each magnitude bit has a
group of 1, 2, 4 or 8 units on each side, and each group hangs from its node
through its own switch. Kit cells at the pins of necpix decode the sign and
the magnitude into the eight switch enables, so an open group rests at vss
through its own units. The units follow the bias, so the trim is off with it
and adds nothing to the power-down current. Code 0, with either sign bit,
leaves the trip where it is without the trim: the discriminator's delay at
5 mV of overdrive at ss is 13.01 ns at code 0, against 13.0 ns before the
trim, and 13.04 and 13.79 ns at codes -15 and +15 (extracted, runs S and R).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Trim bench (nominal, run R)
     - tt
     - ss
     - ff
   * - Step, raising and lowering side (mV at pre_out)
     - 0.790, 0.783
     - 0.710, 0.687
     - 0.904, 0.918
   * - Mean step (fC)
     - 0.0146
     - 0.0141
     - 0.0155
   * - Shift at codes +15 and -15 (fC)
     - 0.220, 0.218
     - 0.214, 0.207
     - 0.231, 0.234
   * - Largest and smallest step (mean steps)
     - 1.015, 0.974
     - 1.026, 0.968
     - 1.034, 0.972
   * - Added current at code -15 (uA)
     - 1.34
     - 1.04
     - 1.75

The trim is found pixel by pixel with threshold scans on hit. With every
pixel at code 0, th_global is scanned with a test charge or on noise alone,
and an erfc fitted to each pixel's counts (model/scurve.py) gives its 50%
point. A common target is chosen, for example the median of those points,
and each pixel takes the code nearest (point - target) over the step, with
the sign that raises the threshold of a pixel that fires early. A second
scan with the codes set confirms each pixel, and a pixel whose point is
still more than half a step from the target moves by one code. The step in
fC changes little over the corners, because the step in mV and the gain
move together, but the untrimmed offsets are those of the temperature at
which the scan was made, so the trim belongs with the threshold's own
recalibration (see Temperature). The offset bench makes the same search on
each of its 30 mismatch samples at tt, from one common target, and gives
the dispersion before and after trim in the table of Characteristics.

Characteristics
---------------

The table gives every row of the specification, with the project's own rows
on the drawn blocks and the whole circuit. The corners are tt (1.20 V, 25 C), ss (1.14 V,
0 C, resistors, capacitors and HBT at their worst case) and ff (1.26 V, 60 C,
best case). The source says whether a figure comes from the extracted layout
of the preamplifier and discriminator (with the bias, replica and driver as
schematics with junction areas and estimated wire loads), from the schematics
alone, from the model, or from the logic's own tools. The margin is taken at
the worst corner.

.. list-table::
   :header-rows: 1
   :widths: 34 11 8 8 8 8 12 11

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Margin
     - Source
     - Run
   * - Charge gain at 1 fC, aout into 200 fF (mV/fC)
     - >= 35
     - 47.4
     - 43.0
     - 51.7
     - 23%
     - extracted
     - O
   * - ENC, 1 kHz to 10 GHz, estimate from .noise (e-)
     - <= 200
     - 119
     - 124
     - 117
     - 38%
     - extracted
     - O
   * - ENC, stretch (e-)
     - <= 130
     - 119
     - 124
     - 117
     - 4%
     - extracted
     - O
   * - Peak-amplitude INL, 0.2 to 2.5 fC (%)
     - <= 3
     - 0.81
     - 0.90
     - 0.83
     - 70%
     - extracted
     - O
   * - Peak-amplitude INL, 0.2 to 4 fC, stretch (%)
     - <= 3
     - 0.74
     - 0.69
     - 0.93
     - 69%
     - extracted
     - O
   * - Threshold offset sigma before trim, 30 samples at tt (fC)
     - <= 0.06
     - 0.0547
     -
     -
     - 9%
     - extracted, mismatch
     - R
   * - Threshold offset sigma after trim, the same 30 samples (fC)
     - <= 0.008
     - 0.0041
     -
     -
     - 48%
     - extracted, mismatch
     - R
   * - Trim range, the smaller shift at codes +15 and -15 (fC)
     - >= 0.17
     - 0.218
     - 0.207
     - 0.231
     - 22%
     - extracted
     - R
   * - Trim steps, largest and smallest, codes -15 to +15 (mean steps)
     - 0.5 to 1.5
     - 1.015, 0.974
     - 1.026, 0.968
     - 1.034, 0.972
     - 31%
     - extracted
     - R
   * - Wake-up, enable to settled baseline and armed (us)
     - <= 100
     - 16.1
     - 16.1
     - 16.1
     - 84%
     - extracted
     - O
   * - Hits while vdda ramps, while waking or after arming at 6 mV
     - 0
     - 0
     - 0
     - 0
     -
     - extracted
     - O
   * - Analog active power (uW)
     - <= 70 at tt
     - 51.5
     -
     -
     - 26%
     - extracted
     - O
   * - Analog power-down current, vddd 1.14 V (nA)
     - <= 100 at ff
     -
     -
     - 49.9
     - 50%
     - extracted
     - O
   * - Whole circuit at tt, wrong or missing hits and baseline faults
     - 0
     - 0
     -
     -
     -
     - extracted
     - O
   * - Whole circuit at every corner
     - 0
     - 0
     - 0
     - 0
     -
     - extracted
     - O
   * - Least loop phase margin (deg)
     - >= 45
     - 79.3
     - 82.9
     - 77.5
     - 72%
     - extracted
     - O
   * - Bias start-up to within 5% (us)
     - <= 10
     - 1.1
     - 3.5
     - 0.8
     - 65%
     - extracted
     - O
   * - vdda steps of +-10 mV in 100 ns while armed at 0.1 fC: false or missed hits
     - 0
     - 0
     - 0
     - 0
     -
     - extracted
     - O
   * - 50 fC overload: other than one hit, aout off by 5 mV or 0.2 fC missed 1 us after it
     - 0
     - 0
     - 0
     - 0
     -
     - extracted
     - O
   * - Time over threshold at pre_out, 1 to 4 fC, departure from a line (%)
     - <= 5
     - 1.27
     - 1.25
     - 1.39
     - 72%
     - extracted
     - O
   * - Baseline movement from arming to 1 ms after enable (mV)
     - <= 0.5
     - 0.02
     - 0.09
     - 0.33
     - 35%
     - extracted
     - O
   * - Model charge gain against the transistors (%)
     - <= 5
     - 0.93
     - 0.39
     - 1.43
     - 71%
     - model and extracted
     - O
   * - Preamplifier alone, gain at pre_out for 1 fC (mV/fC)
     - >= 41
     - 55.2
     - 50.6
     - 59.9
     - 23%
     - extracted
     - O
   * - Discriminator alone, delay at 5 mV of overdrive (ns)
     - <= 14
     - 11.2
     - 13.0
     - 9.8
     - 7%
     - extracted
     - O
   * - Discriminator alone, hit length change between vddd at 1.14 or 1.26 V and vddd equal to vdda (%)
     - <= 10
     - 0.54
     - 1.33
     - 0.91
     - 87%
     - extracted
     - O
   * - Sequencer bench against its reference model, failures
     - 0
     - 0
     -
     -
     -
     - RTL, Icarus
     - O
   * - Sequencer outputs unknown after reset
     - 0
     - 0
     -
     -
     -
     - RTL, Icarus
     - O
   * - Sequencer worst setup slack, slow and fast, 5% derate (ns)
     - >= 0
     - 1.59
     -
     -
     -
     - routed, OpenROAD
     - O
   * - Sequencer worst hold slack, slow and fast, 5% derate (ns)
     - >= 0
     - 0.092
     -
     -
     -
     - routed, OpenROAD
     - O
   * - Sequencer routing violations
     - 0
     - 0
     -
     -
     -
     - routed, OpenROAD
     - O

The sequencer's figures are printed under tt, but the flow times the standard
cells' own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners. Its setup
figure is the margin of a 2 ns bound from disc_out to hit. Clocked paths have
16.1 ns of setup slack at slow. The preamplifier and discriminator rows are
the project's own, each on one drawn block with its neighbours as schematics.
The preamplifier's 41 mV/fC at pre_out gives the specification's 35 mV/fC at
aout through a follower gain of 0.85, and the discriminator's delay at 5 mV is
what a 0.2 fC pulse needs at ss. The delay row keeps 7% of margin at ss, under
the 10% aimed at for every row. Every row is met in run O, the ENC stretch
row too (124 e- at ss against 130).

Further figures
---------------

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14 12

   * - Figure
     - tt
     - ss
     - ff
     - Source, run
   * - Gain at pre_out, 1 fC (mV/fC)
     - 54.0
     - 49.3
     - 58.7
     - extracted, J
   * - Threshold above the baseline, 0.1 fC (mV)
     - 5.39
     - 4.94
     - 5.87
     - extracted, J
   * - Hit delay from the charge to disc_out, 0.2, 1 and 2.5 fC, which is
       also the latest arrival before the arming edge that gives no hit (ns)
     - 13.1, 6.2, 5.1
     - 15.7, 7.3, 6.2
     - 11.0, 5.2, 4.2
     - extracted, J
   * - Time over the threshold at pre_out, 0.5, 1 and 2.5 fC (ns)
     - 45, 72, 133
     - 42, 67, 124
     - 47, 76, 139
     - extracted, J
   * - Time over the threshold at pre_out, 1, 2, 3, 4 and 10 fC (ns)
     - 71, 114, 151, 185, 301
     - 66, 106, 140, 172, 273
     - 76, 120, 157, 192, 310
     - extracted, J
   * - disc_out high, 0.5, 1 and 2.5 fC (ns)
     - 74, 105, 171
     - 68, 97, 159
     - 82, 115, 183
     - extracted, J
   * - Slope at mid-fall, 0.5, 1 and 2.5 fC (mV/ns)
     - 0.57, 0.91, 1.47
     - 0.58, 0.91, 1.45
     - 0.58, 0.94, 1.54
     - extracted, J
   * - 50 fC: time over the threshold (us), undershoot at pre_out after it (mV)
     - 0.53, -1.28
     - 0.54, -1.14
     - 0.46, -1.49
     - extracted, J
   * - vdda step of +10 and -10 mV in 100 ns: largest move of pre_out (mV)
     - -0.42, 0.41
     - -0.34, 0.32
     - -0.56, 0.55
     - extracted, O
   * - Sensor node under vdda, with 1 nA of leakage (V)
     - 0.171
     - 0.267
     - 0.062
     - extracted, J
   * - Move from arming to 1 ms after enable: pre_out, aout, sensor node (mV)
     - -0.02, -0.02, -0.19
     - -0.09, -0.08, -4.84
     - 0.33, 0.28, 6.16
     - extracted, O
   * - Baseline settled within 5 mV after enable (us)
     - 4.91
     - 9.43
     - 5.24
     - extracted, O
   * - Least safe wake_count without the clamp (cycles)
     - 194
     - 375
     - 207
     - extracted, O
   * - Active power (uW)
     - 51.5
     -
     - 71.5
     - extracted, O
   * - Power-down current, vddd at the corner, 1.2 V at tt and 1.14 V at ff (nA)
     - 3.1
     -
     - 49.9
     - extracted, O
   * - vdda current 2 to 4 us after a spill (nA)
     - 33.8
     -
     - 73.4
     - extracted, O
   * - Off current by block: bias, replica, preamplifier (with the sensor's
       1 nA), driver, discriminator (nA)
     - 0.23, 1.66, 1.16, 0.01, 0.03
     -
     - 4.28, 28.17, 3.16, 4.90, 9.37
     - extracted, O
   * - Effective feedback capacitance (fF), specification near 22
     - 15.6
     - 16.5
     - 14.6
     - model from extracted, J
   * - Rest resistance of the feedback (Mohm), specification a few hundred
       kohm
     - 1.19
     - 0.97
     - 1.57
     - model from extracted, J
   * - ENC from the sensor leakage's shot noise alone (e-)
     - 9.0
     - 8.9
     - 9.1
     - extracted, J
   * - Supply rejection, vdda to pre_out at 10 kHz, 100 kHz and 1 MHz (dB)
     - -30.4, -28.8, -35.3
     - -32.9, -32.3, -49.7
     - -28.9, -25.6, -28.9
     - extracted, Q
   * - Charge equal to 1 mV of vdda ripple at pre_out, at 10 kHz, 100 kHz
       and 1 MHz (aC)
     - 0.56, 0.67, 0.32
     - 0.46, 0.49, 0.07
     - 0.61, 0.90, 0.61
     - extracted, Q
   * - Threshold drift with th_global fixed, baseline at pre_out and at aout
       (fC/K, mV/K)
     - 0.018, -0.98, -0.40
     -
     -
     - extracted, M

The hit delay runs from the injection edge to disc_out at half the supply, in
the linearity bench, with th_global 0.1 fC above the settled baseline as every
bench sets it. A charge gives no hit when it arrives before the arming edge by
at least its hit delay at the threshold in use: disc_out has then risen before
armed rises, so the latch stays closed. A threshold placed by a scan sits
higher than the benches' one, above the point where noise hits set in, and the
delay is then longer than the table gives. A charge that arrives later, or
after arming, gives a whole hit.
An edge of disc_out within a few hundred picoseconds of the arming edge can
leave the latch undecided for that pulse. The least safe wake_count is the
count at which arming would meet the settled baseline, counted from bias_en,
which rises 68 ns after enable in the benches. The clamp at 640 keeps every
setting above it, 40% over the slowest corner.

The effective feedback capacitance and the rest resistance are the model's
parameters, seen from the injected charge (see Behavioural model). The
specification describes a feedback capacitor near 22 fF and a resistor of a
few hundred kilohms. A 22 fF feedback capacitance would miss 35 mV/fC at ss
once pre_out carries the discriminator, so the cap_cmim is 3 fF and the rest
comes from the Cbc of the four Q1 instances and the Mfb junctions. The rest
resistance is about Ut/Idis with Idis near 20 nA, set as a compromise between
the length of small pulses and the baseline's sensitivity to the feedback
current's mismatch.

The weight of th_local is measured on the extracted discriminator alone with
th_global 6 mV above the rest level, as the shift of the trip over the step
of th_local, both taken between the centres of trip and release on a slow
ramp of pre_out (run G).

.. list-table::
   :header-rows: 1

   * - th_local - th_global (mV)
     - -50
     - -25
     - -10
     - +10
     - +25
     - +50
   * - Weight at tt
     - 0.083
     - 0.097
     - 0.106
     - 0.117
     - 0.127
     - 0.144
   * - Weight at ss
     - 0.079
     - 0.094
     - 0.105
     - 0.119
     - 0.130
     - 0.151
   * - Weight at ff
     - 0.088
     - 0.099
     - 0.107
     - 0.117
     - 0.125
     - 0.138

Curves
------

Each curve is drawn by scripts/datasheet_plots.py (`make datasheet`); the
drawing of run Q took the transistor curves from run O, the supply curves from
run Q and the model curves from run N's sweeps, because the sweeps on run O's
model parameters stopped at tt and ff (see the Verification section).

.. figure:: output_charge.png

   Peak at aout against charge: the model from 0.1 to 10 fC (lines) and the
   transistors from 0.2 to 4 fC (points). Model from extracted (run N) and
   extracted (run O).

.. figure:: time_over_threshold.png

   Time of pre_out over the threshold against charge, on the model (lines) and
   the transistors (points), with the time that disc_out stays high on the
   transistors (crosses). Model (run N) and extracted (run O).

.. figure:: wake.png

   Wake-up at tt from enable: pre_out, aout and armed. Extracted, run O.

.. figure:: threshold_scan.png

   Threshold scan on the model with the threshold 0.2 fC above the baseline
   and noise sized from the ENC, with its erfc fit. Model, run N.

.. figure:: trim_codes.png

   Shift of the threshold against the trim code at tt, ss and ff, in fC at
   pre_out over each corner's gain. Extracted discriminator, schematic trim,
   run R. Drawn by scripts/datasheet_plots.py from run R's trim bench alone,
   before `make datasheet` was run on it.

.. figure:: trim_dispersion.png

   Threshold offset of the 30 mismatch samples at tt before and after trim,
   each about its mean. Extracted, mismatch, run R. Drawn as the figure
   above. The matrix threshold scans on the model before and after trim
   (trim_scans.png, `make datasheet`) have not been drawn yet.

.. figure:: noise_density.png

   Noise density at aout. Extracted, run O.

.. figure:: supply_rejection.png

   Transfer from vdda to aout. Extracted, run Q.

Behavioural model
-----------------

model/necpix_frontend.va describes the signal path for the records too long
for the transistors. OpenVAF compiles it (`make model`), and ngspice loads it.
Electrons leaving the input, which is held near vss, move onto the effective
feedback capacitance cf with the time constant rise_time. The feedback removes
them at idis (1 - exp(-v/knee)) + v/saturation_resistance, where v is the
stored pulse and the knee follows from rest_resistance, so a small pulse
decays with cf times rest_resistance and a large one falls at about idis/cf.
pre_out is the baseline plus the stored pulse, clipped smoothly at the
headroom. aout follows with the follower's gain and offset. disc_out comes
from a tanh comparison of pre_out with the trip plus disc_offset, on a state
node that the hysteresis holds on its side and decision_time delays. The model
is continuous in time and uses no event functions.

The model bench (command model/extract.py) takes the parameters at each corner
from the whole analog circuit with the threshold 0.1 fC above the settled
baseline: 1 fC for the gain at pre_out, the rise and the discriminator's
delay, 0.2 fC for the decay at rest, and 10 fC for the headroom and the
falling rate. A DC sweep of the driver and the discriminator gives the
follower's gain, its offset, the trip and the hysteresis. The model then runs
the same pulses, and cf, idis, the two resistances, rise_time, headroom and
decision_time are scaled until the model's pulses agree within 0.5%. The
follower is not fitted to the pulse, so gain_error_pct compares the gain at
aout at 1 fC through the follower's DC curve.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Parameter (figure of the model bench, run F)
     - tt
     - ss
     - ff
   * - cf_ff, effective feedback capacitance (fF)
     - 15.5
     - 16.5
     - 14.5
   * - idis_na, discharge current seen from the input (nA)
     - 14.9
     - 14.3
     - 18.6
   * - rest_mohm, rest resistance (Mohm)
     - 1.13
     - 0.93
     - 1.38
   * - saturation_mohm, output resistance of the saturated feedback (Mohm)
     - 8.7
     - 7.7
     - 10.2
   * - rise_ns, rise time constant (ns)
     - 2.75
     - 3.14
     - 2.47
   * - headroom_mv, headroom above the baseline (mV)
     - 410
     - 338
     - 483
   * - follower_gain
     - 0.869
     - 0.870
     - 0.867
   * - follower_offset_mv (mV)
     - 314
     - 367
     - 259
   * - disc_offset_mv, trip against the threshold (mV)
     - -1.79
     - -1.49
     - -2.33
   * - hysteresis_mv (mV)
     - 1.09
     - 0.89
     - 1.13
   * - decision_ns, decision time constant (ns)
     - 8.5
     - 10.1
     - 7.3
   * - Gain at aout, 1 fC, transistors and model (mV/fC)
     - 46.19, 45.31
     - 41.86, 41.57
     - 49.93, 48.82

cf, idis and the resistances are seen from the injected charge, which reaches
the feedback through Cc, so idis is not the 20 nA that the replica sets. The
model reads 0.7 to 2.2% under the transistors at aout, because the
discriminator kicks vbn when it fires and lifts aout by up to 3 mV. Its time
over the threshold at 1 fC is 6 to 7% long, and the time that its disc_out
stays high is shorter than the transistors' (about 80 against 100 ns at 1 fC,
tt), because its discriminator releases at once when pre_out falls back
through the hysteresis.

`make model-sweeps MODEL_CORNER=C` runs the model and noise benches at one
corner and then model/sweeps.py on its parameters (run G for tt, ss and ff).
The charge sweep and the time-over-threshold curve keep the threshold 0.1 fC
above the baseline. The threshold scan sets it 0.2 fC above, injects each of
21 charges from 0.1 to 0.3 fC 100 times, and adds a gaussian noise current
(trrandom with fixed seeds, 0.5 ns steps) sized so that the rms at aout
equals the ENC of the noise bench times the model's gain. The scan goes
through the erfc fit (model/scurve.py), which maximises the binomial
likelihood and returns the mean and sigma.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Model sweep (run G)
     - tt
     - ss
     - ff
   * - Gain at aout, 1 fC (mV/fC)
     - 45.3
     - 41.6
     - 48.8
   * - Peak-amplitude INL, 0.2 to 2.5 fC (%)
     - 1.02
     - 1.15
     - 0.93
   * - Charge at which the peak falls 5% under the line (fC)
     - 7.6
     - 6.8
     - 8.5
   * - Largest peak at aout (mV)
     - 356
     - 294
     - 419
   * - Time over the threshold, slope over 0.5 to 2.5 and 2.5 to 10 fC (ns/fC)
     - 41.7, 17.7
     - 41.2, 17.0
     - 38.4, 17.5
   * - Noise rms at aout (mV), from the ENC of the noise bench (e-)
     - 1.00 (138)
     - 0.92 (138)
     - 1.12 (143)
   * - Hits without charge, 100 windows
     - 0
     - 0
     - 0
   * - Scan mean (fC) and sigma (e-) from the erfc fit
     - 0.200, 163
     - 0.212, 189
     - 0.184, 159
   * - Scan sigma over the ENC
     - 1.18
     - 1.36
     - 1.11

The scan's sigma is 11 to 36% above the ENC. A 0.2 fC pulse has about 9%
less gain than 1 fC, and the discriminator can fire on a noise excursion at
any time while the pulse is near the threshold, not only at its peak. The
share of each has not been measured. The model's INL is above the transistors',
because its small pulses lose a little more height while they rise.

Sequencer
---------

rtl/necpix_seq.sv is synchronous to clk, with every register cleared at once
by a falling enable.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Signal
     - Behaviour
   * - bias_en
     - Rises on the third clock edge after enable, through a two-stage
       synchroniser, and falls with enable
   * - wake_count
     - Sampled on the edge that raises bias_en and clamped to WAKE_MIN (640)
       and 3968
   * - armed
     - Rises when the clamped count has expired after bias_en, whatever
       disc_out does
   * - hit latch
     - Passes armed only while disc_out is low, and holds it while disc_out is
       high
   * - hit
     - disc_out and the latch

The testbench tests/necpix_seq_tb.sv drives the RTL beside a reference model,
tests/necpix_seq_model.sv, which shares no code or registers with it. The
model counts the rising clock edges since enable last changed, holds the clamp
limits as numbers, and passes a hit only for a disc_out edge later than the
arming time. The bench compares bias_en, armed and hit with the model 0.2 ns
after every input or output event, and the number of rising edges of each at
the end of every case. Its 91 cases cover wake_count 0, 1, 639, 640, 641,
1600, 3968, 3969 and 4095, enable glitches of 2 to 20 ns at six phases of the
clock, enable falling during the synchroniser, the count and after arming,
disc_out rising from 60 ns before arming to 60 ns after it, disc_out high
through expiry, enable falling during a hit, and wake_count changing after
its sampling edge. A failure listed in tests/seq_misses.txt is a known miss,
which `make test` prints without failing. The list is empty, and the sign-off
row counts every failure, listed or not. The reset test,
tests/necpix_seq_reset_tb.sv, powers the sequencer up five times from unknown
registers and inputs, and counts every unknown output from one clock period
after enable falls.

flow/run.sh runs the stock OpenROAD flow (platform ihp-sg13g2) on the RTL
with flow/config.mk and flow/constraint.sdc, then times the routed design at
both Liberty corners on the extracted parasitics (flow/report.tcl). The
constraints set a 25 ns clock with 0.25 ns of uncertainty and a 5% derate,
early and late, on every cell and wire.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Result (run F)
     - Value
   * - Cells after synthesis
     - 164, 2346 um2, of which 17 sg13g2_dfrbpq_1 and 1 sg13g2_dlhq_1
   * - Cells after routing, fill aside
     - 217, 2956 um2 at 39% utilization
   * - Worst setup slack on clk, slow
     - 16.1 ns
   * - disc_out to hit, slow, against 2 ns
     - 0.41 ns
   * - Worst hold slack, fast
     - 0.092 ns
   * - Routing and antenna violations
     - 0, 0

enable is a false path, so the recovery and removal of the 17 clears are not
timed. This is safe because the second synchroniser stage and the counter hold
their cleared values until the first stage has settled. The latch has no
clock at its gate, so the path from clk through armed and the latch to hit is
not timed, and hit is bounded only from disc_out. The routed netlist passes
the bench and the reset test in Icarus with the kit's cell models and no
delays (`make gatesim`, outside CI). In the whole-circuit benches the
sequencer runs as its RTL in Icarus through ngspice's d_cosim, and its outputs
are buffered by kit standard cells at transistor level, so every analog
switch sees a real CMOS edge.

Layout
------

The preamplifier and the discriminator are drawn by short klayout.db scripts
in layout/, which place the kit's PCells and wire them with explicit paths and
vias. Both pass DRC with zero errors and LVS, and every figure marked
extracted comes from their Magic extraction (capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 62

   * - Block
     - Area (um2)
     - Extracted wiring (fF)
     - Matching
   * - necpix_preamp
     - 3376
     - 158
     - The four Q1 instances side by side with Mfb, Mref and Cf beside them,
       and a short base node under a grounded Metal3 plate. A grounded line
       runs between the base and the cell edge where pre_out, enb and vbp
       leave. The sensor element and the hold switch share the sensor
       diffusion left of Cc, beside the hold copy's forty fingers, and the
       ifb cascode sits under the reference strings.
   * - necpix_disc
     - 5400
     - 182
     - The pre_out device against the th_global and th_local devices in a
       common centroid of four rows with dummies at the ends, and the mirror
       interdigitated

The extracted preamplifier gives about 9% less gain at pre_out than its
schematic, from 1.2 fF of coupling between the base and the output nets. Cc's
TopMetal1 top plate is on the base, so the level above must keep digital
wires off TopMetal2 over it. ifb keeps 3.5 fF to vss and 0.2 fF to ina in the
extraction, against the 60 fF Cref that makes Mfb's gate follow pre_out, and
the sensor 2.5 fF to vdda, of which 1.35 fF is wiring. The areas are those
that signoff prints, for the preamplifier in run J and for the discriminator
in run U (``signoff run signoff/disc.toml --only drc,lvs,pex`` on a clean
clone of commit bc0e073), and the wiring is the sum of the extracted
capacitors in the same runs.

.. figure:: necpix_preamp_layout.png

   necpix_preamp, drawn by layout/necpix_preamp.py

.. figure:: necpix_disc_layout.png

   necpix_disc, drawn by layout/necpix_disc.py

Verification
------------

Every row above is a row of signoff/necpix.limits.toml, signoff/preamp.toml or
signoff/disc.toml, judged by `signoff run`. Only a last line of SIGNOFF PASS
is signed off. The runs behind the figures are these.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - What was run
   * - F
     - `bash .ci/run` on a clean clone of commit def3386 with an empty HOME,
       which builds everything and runs `signoff run` whole on
       signoff/necpix.toml, signoff/preamp.toml and signoff/disc.toml. All
       three ended SIGNOFF PASS, in 54 minutes of wall time and 343 minutes
       of CPU on eight cores, with the datasheet's run G sharing the machine
       for its first half.
   * - G
     - The steps of `make datasheet` on the sources of commit def3386,
       outside CI, each run as its own command: the supply bench and the
       th_local bench at tt, ss and ff, then `make model-sweeps` at each
       corner (the model and noise benches, then the sweeps on the model),
       and scripts/datasheet_plots.py on these runs and run F.
   * - H
     - `make crossed` on the sources of commit c8abd7e, outside CI. It
       runs the stability, gain, function, wake and startup benches and the
       discriminator's delay bench at five crossings of the ranges, each at
       1.14 V unless stated: ss at 60 C with wcs passives, ff at 60 C and at
       0 C with bcs passives, ss at 0 C with bcs passives, and ff at 1.26 V
       and 60 C with wcs passives.
   * - I
     - `signoff sim signoff/necpix.toml offset --samples 30 --seed 2` on the
       sources of commit c8abd7e, outside CI, a second mismatch draw of the
       offset row: sigma 0.042 fC, with a baseline sigma of 1.6 mV and a
       discriminator offset sigma of 1.7 mV (run F's draw gives 0.049 fC).
   * - J
     - `bash .ci/run` on a clean clone of commit 1c2f761 with an empty HOME,
       which builds everything and runs `signoff run` whole on
       signoff/necpix.toml, signoff/preamp.toml and signoff/disc.toml, with
       the sensor bias element, the ifb cascode in the preamplifier, the
       wire loads of the floorplan and vddd at its corner values.
       signoff/disc.toml ended SIGNOFF PASS. signoff/necpix.toml ended
       SIGNOFF FAIL, because mismatch sample 5 of the offset bench stopped at
       its operating point, so the threshold offset row has no figure.
   * - K
     - Single benches of signoff/necpix.toml outside CI while designing
       (`signoff sim`), named where their figures are used. Commit 4761f5f
       has the circuits of run J.
   * - L
     - The function bench at ss with vddd at 1.26 V and at 1.14 V on commit
       b18951e, with a replica whose off state the present one keeps (Design
       failures, Replica wake-up and vddd).
   * - M
     - The gain bench at tt at 20 and 30 C (`--at temp=20,30`) on the
       circuits of run J.
   * - N
     - The supply bench at tt, ss and ff and `make model-sweeps` at each
       corner, outside CI, on the circuits of commit 5cb64d0, whose replica
       was later taken out, and scripts/datasheet_plots.py on these runs and
       run J. Only its model sweeps are still used here (Curves); the
       design review cites it.
   * - O1
     - `bash .ci/run` on a clean clone of commit 7089aa0, with the replica's
       NMOS level sense, with an empty HOME. signoff/disc.toml ended SIGNOFF
       PASS. In signoff/necpix.toml 20 of 22 rows passed; the noise bench at
       tt and ss and the model bench at tt stopped at an operating point
       (Design failures, Operating point at a moved threshold), and the run
       was stopped in its planted faults.
   * - O
     - `bash .ci/run` on a clean clone of commit b2c2294 with an empty HOME,
       which differs from O1 only in the noise and model decks. It builds
       everything and runs `signoff run` whole on signoff/necpix.toml,
       signoff/preamp.toml and signoff/disc.toml.
   * - P
     - The function bench at ss with vddd at 1.26 V and at 1.14 V on the
       circuits of commit 7089aa0.
   * - Q
     - The supply bench at tt, ss and ff on the circuits of commit 7089aa0,
       outside CI, and scripts/datasheet_plots.py on these runs, run O and
       run N's model sweeps. model/sweeps.py on run O's model parameters and
       noise ran at ss but stopped at tt and ff, where ngspice failed on the
       model's charge sweep deck; the cause was not looked into.
   * - R
     - `bash .ci/run` on a clean clone with an empty HOME, with the threshold
       trim, the fast offset deck and the shortened linearity, start-up and
       baseline drift decks. It builds everything and runs `signoff run`
       whole on every configuration in signoff/ (the commit and the verdicts
       are given in the README).
   * - S
     - Single benches outside CI while the trim was designed (`signoff sim`,
       one bench at one corner), on the circuits of run R: the trim bench at
       ss, and the discriminator's delay bench at ss at codes -15, 0 and +15
       (`--at trim_code=-15,0,15`), extracted.
   * - T
     - `signoff sim signoff/necpix.toml offset --samples 30 --seed N` at tt
       for N = 101, 202 and 303, outside CI, on the circuits of run R:
       three mismatch draws other than CI's.

.. list-table::
   :header-rows: 1
   :widths: 14 66 20

   * - Bench
     - What it runs
     - Wall time at tt, run F
   * - gain
     - A 1 fC pulse for the threshold, then 1 fC from the operating point.
       Charge, baseline and peaks at pre_out and aout
     - 224 s
   * - noise
     - The gain transient, then .noise at aout from 1 kHz to 10 GHz with the
       sensor leakage's shot noise, and again without it
     - 238 s
   * - linearity
     - A 1 fC pulse for the threshold, then eight charges from 0.2 to 4 fC,
       2.5 us apart. INL, slope at mid-fall, time over the threshold and hit
       delay
     - 1009 s
   * - offset
     - One mismatch sample in one transient: th_global falls through the trip
       at 10 mV/us and the run stops at the hit, then the trim search steps
       the code toward one common target with a short ramp for each code,
       and a last 1 fC pulse gives the sample's gain at pre_out. 30 samples
       at tt
     - 369 s a sample (run R: see the README)
   * - trim
     - The trip at every code from -15 to +15 in one transient, one short
       ramp of th_global for each code, then 1 fC for the gain at pre_out
       and the added current at code -15
     - run R: see the README
   * - wake
     - Whole circuit: vdda falls to 0 and ramps up again with enable low, then
       enable with wake_count 0. Settling, arming and every hit
     - 556 s
   * - power
     - Whole circuit, powered down and then on. vdda current averaged over a
       window and each block's share through its supply pin
     - 460 s
   * - function
     - Whole circuit: 2.5 fC powered down, waking and 20 ns before arming,
       then 0.05, 0.2, 1 and 2.5 fC armed
     - 585 s
   * - stability
     - Loop gain of the preamplifier and the replica by double injection
     - 13 s
   * - startup
     - Bias rails from enable and from a 10 us vdda ramp, to within 5%
     - 542 s
   * - model
     - Whole circuit at 1, 0.2 and 10 fC, DC sweeps of the driver and the
       discriminator, then the model on the same pulses
     - 88 s
   * - logic
     - The sequencer's bench against its reference model, and the reset test
     - 3 s
   * - flow
     - The sequencer through the stock OpenROAD flow, then timing at the slow
       and fast corners
     - 186 s
   * - preamp_gain
     - The drawn preamplifier alone, gain at pre_out for 1 fC
       (signoff/preamp.toml)
     - 68 s
   * - disc_delay
     - The drawn discriminator alone, delay from a 5 mV step over the
       threshold (signoff/disc.toml)
     - 81 s
   * - supply
     - The gain transient for the threshold, then an AC sweep from vdda to
       pre_out and aout (no row, run G)
     - outside CI
   * - th_local
     - The drawn discriminator alone, trip and release on a slow ramp at
       several th_local settings (no row, run G)
     - outside CI

Six planted faults are patches that signoff applies to a copy. Each fails
its row. The replica without its Miller capacitor fails the phase margin, the
bias's ina mirror drawn at its diode's length triples the discharge current
that the model bench prints and fails the charge gain at ss, the sensor
hold's sink drawn at the wrong length fails the baseline drift, the trim's
switches of bits 0 and 1 on the raising side exchanged fail the smallest
trim step, a missing via in the discriminator fails LVS, and a hit gated by
armed instead of the latch fails the sequencer bench.

Charge is injected through a 5 fF cap_cmim from a 50 ohm source with 100 ps
edges. Each deck measures that capacitor at its corner and scales the step to
it. The threshold sits at its operating point in every bench, 0.1 fC above the
settled baseline. ENC is an estimate from the small-signal noise at the
operating point, because devices are silent in an ngspice transient.

Beyond the rows, the macro was run at five crossings of the specification's
ranges (run H). Every row run there held: least phase margin 64.2 deg (ss
with bcs passives), least gain 42.0 mV/fC, no function error and no hit while
waking, start-up at most 2.9 us and discriminator delay at most 12.5 ns (ss
at 1.14 V and 60 C). The slowest settling there is 11.7 us (ss at 1.14 V and
60 C), so the least safe wake_count over every crossing is 467 and WAKE_MIN
keeps 36%. A second mismatch draw of the offset row (run I) gives 0.042 fC.

signoff/pending holds one item, the untrimmed offset on draws other than
CI's (threshold_offset_draws): the threshold offset row is met on CI's
draw, but three other draws (run T) pool above the 0.045 fC aimed at, and
three attempts to lower it are recorded in Design failures (Untrimmed offset
on other draws).

These points stay open without a row:

- The power-down current at ff is 49.9 nA, within the 100 nA limit but
  twice what it was before the replica's NMOS level sense, whose foot
  switch leaks about 18 nA at 60 C (Design failures, Leakage of the sense's
  foot switch).
- The replica's operating point needs its npn13G2's self-heating off and
  nodesets on three of its nodes to solve in every mismatch sample and
  bench (Design failures, Operating point of mismatch samples, and
  Operating point at a moved threshold); the decks that move the threshold
  start each transient from the first operating point's threshold.
- The discriminator kicks vbn when it fires, which lifts aout by up to 3 mV
  and adds about 2% to the gain at aout (Design failures, Discriminator kick
  on aout).
- The discriminator's delay row keeps 1.5% of margin at ss at code +15
  (13.79 against 14 ns, run S), and 7% at code 0, under the 10% aimed at
  for every row.
- A hit kicks pre_out by about 10 mV for 40 ns and leaves it up to 3.5 mV
  low for about 3 us, so a small pulse in that time sees a threshold up to
  0.07 fC higher (Design failures, A hit kicks pre_out).
- A disc_out edge within a few hundred picoseconds of the arming clock edge
  can leave the hit latch undecided for that pulse, which the zero-delay
  logic benches can't show.
