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
     - linearity bench, every corner. Run A: the discharge is bounded, but
       the slope at mid-fall still grows with charge (0.65, 1.07 and
       1.70 mV/ns at tt for 0.5, 1 and 2.5 fC) because Mfb is in weak
       inversion below about 80 mV of pulse height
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
     - sequencer test (disc_out rising 5 to 60 ns before arming, disc_out
       stuck high), 46 checks passed; function bench (2.5 fC 20 ns before
       arming), no hit at any corner in run A
   * - R5
     - A wake count of 0 arms about 100 ns after enable while the baseline
       is still moving, 4095 cycles wake later than 100 us, and a count that
       changes at the sampling edge reads as a mix of bits.
     - serious
     - The count is sampled on the synchronised enable edge and clamped to
       WAKE_MIN and 3968 cycles. wake_count must be static from 100 ns before
       enable rises until armed.
     - sequencer test (counts 0, 1, WAKE_MIN - 1, WAKE_MIN, 1600, 3968,
       4095); wake bench with wake_count 0, every corner. Run A: armed at
       16.1 us, baseline settled at 12.4 us at ss, no hit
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
     - th_local is limited to th_global +-50 mV, and the datasheet will give
       the measured weight.
     - not run yet: the th_local sweep of the offset bench is open in
       ``signoff/pending``
   * - R9
     - A whole-circuit run takes about 4.5 s of one core per simulated
       microsecond, so two passes to set the threshold double the longest
       benches.
     - minor
     - The threshold is set in the same pass (stop, alter, resume), and the
       longest bench is budgeted at 7 minutes of one core.
     - CPU time of each bench at tt in the README (run B): at most 154 s
   * - R10
     - A fixed 0.2 V step on the 5 fF injection capacitor gives 1.099 fC at
       ss and 0.910 fC at ff.
     - minor
     - The step is scaled at each corner by the injection capacitance
       measured in the same deck, and the injected charge is printed.
     - gain and linearity benches at every corner, printing the charge.
       Run A: 0.997 fC at every corner for 1 fC
