# necpix

necpix is a power-pulsed charge front-end hard macro for one pixel of a monolithic SiGe pixel detector chip in IHP SG13G2. An npn13G2 common-emitter preamplifier integrates the electrons collected by the sensor on a small feedback capacitor. Its feedback resistor is a PMOS biased at a few nanoamps through a diode-connected reference on the output, so the same device carries the input transistor's base current and removes each pulse at a bounded current, and the pulse returns to baseline in a time that grows with its charge. A source follower drives the analog output, an NMOS-pair discriminator compares the preamplifier output with a threshold, and a switched bias generator with its own start-up feeds every block. A synchronous sequencer written in SystemVerilog powers the analog blocks up and down between spills and masks hits until a programmed wake count has expired.

```
  vdda ── Rs ──┐
               sensor ── Cc ──┐
                              │   ┌───────────────────┐  pre_out  ┌─────────────┐  disc_out
                              └──►│ necpix_preamp     ├─────┬────►│ necpix_disc ├──────────┐
                                  │ Q1 (4 npn13G2),   │     │     └──────▲──────┘          │
                                  │ Cf, Mfb, Mref     │     │            │ th_global,      │
                                  └─────────▲─────────┘     │            │ th_local        │
                                            │ ifb           │                              │
                                  ┌─────────┴─────────┐  ┌──▼────────────┐                 │
                                  │ necpix_replica    │  │ necpix_driver ├──► aout         │
                                  └─────────▲─────────┘  └──────▲────────┘    (200 fF)     │
                                            │ ina               │ vbn                      │
                                  ┌─────────┴───────────────────┴──────┐   en, enb  ┌─────▼────────┐
                                  │ necpix_bias (switched, start-up)   │◄───────────┤ necpix_seq   ├──► hit
                                  └────────────────────────────────────┘            └─────▲────────┘
                                                                          enable, wake_count, clk
```

## Results

The preamplifier and the discriminator are drawn, and every figure below comes from ngspice with both blocks extracted from their layouts (Magic, capacitance only) and the bias, replica and driver as hand-written schematics with junction areas and estimated wire loads. The corners are those of the specification: tt (1.20 V, 25 C), ss (1.14 V, 0 C, resistors, capacitors and HBT at their worst case) and ff (1.26 V, 60 C, best case). Run E is the CI run, `bash .ci/run` on a clean clone of commit a70276e with an empty HOME, which runs `signoff run` whole on signoff/necpix.toml, signoff/preamp.toml and signoff/disc.toml; the commits after it change only documents. The margin is taken at the worst corner against the limit. A row marked open is listed in signoff/pending with its reason.

| Row | Limit | tt | ss | ff | Worst | Margin | Status |
|---|---|---|---|---|---|---|---|
| Charge gain at 1 fC, aout into 200 fF (mV/fC) | at least 35 | 46.2 | 41.9 | 49.9 | ss | 20% | met |
| ENC, 1 kHz to 10 GHz, estimate from .noise (e-) | at most 200 | 138 | 138 | 143 | ff | 28% | met |
| ENC, stretch (e-) | at most 130 | 138 | 138 | 143 | ff | -10% | missed, stretch |
| Peak-amplitude INL, 0.2 to 2.5 fC (%) | at most 3 | 0.69 | 0.72 | 0.54 | ss | 76% | met |
| Peak-amplitude INL, 0.2 to 4 fC, stretch (%) | at most 3 | 0.64 | 0.67 | 0.73 | ff | 76% | met |
| Threshold offset sigma before trim, 30 samples (fC) | at most 0.06 | 0.049 | | | tt | 19% | met |
| Wake-up, enable to settled baseline and armed (us) | at most 100 | 16.1 | 16.1 | 16.1 | all | 84% | met |
| No hit while vdda ramps, while waking or after arming | 0 | 0 | 0 | 0 | | | met |
| Analog active power (uW) | at most 70, tt | 51.2 | | | tt | 27% | met |
| Analog power-down current (nA) | at most 100, ff | | | 6.4 | ff | 94% | met |
| Whole circuit at tt: wrong or missing hits, baseline faults | 0 | 0 | | | | | met |
| Whole circuit at every corner | 0 | 0 | 0 | 0 | | | met |
| Least loop phase margin (deg) | at least 45 | 74.8 | 76.2 | 89.8 | tt | 66% | met |
| Bias start-up to within 5% (us) | at most 10 | 2.2 | 3.4 | 1.4 | ss | 66% | met |
| Preamplifier alone: gain at pre_out, 1 fC (mV/fC) | at least 41 | 53.7 | 49.2 | 57.8 | ss | 20% | met |
| Discriminator alone: delay at 5 mV of overdrive (ns) | at most 14 | 11.2 | 13.0 | 9.8 | ss | 7% | met |
| Model gain at aout, 1 fC, against the transistors (%) | at most 5 | 1.90 | 0.67 | 2.21 | ff | 56% | met |
| Sequencer bench against its reference model, failures | 0 | 0 | | | | | met |
| Sequencer outputs unknown after reset | 0 | 0 | | | | | met |
| Sequencer worst setup slack, slow and fast, 5% derate (ns) | at least 0 | 1.59 | | | slow | | met |
| Sequencer worst hold slack, slow and fast, 5% derate (ns) | at least 0 | 0.092 | | | fast | | met |
| Sequencer routing violations | 0 | 0 | | | | | met |

The two block rows are the project's own, each on one drawn block with its neighbours as schematics: the preamplifier's gain at pre_out, which gives the specification's 35 mV/fC at aout through a follower gain of 0.85, and the discriminator's delay at 5 mV of overdrive, which a 0.2 fC pulse needs at ss. Both configurations also pass DRC with zero errors and LVS. The delay row holds 7% at ss, under the 10% of margin aimed at for every row; a 5 mV pulse of 12 ns still fires there with about 2 ns in hand. Its baseline sigma is 2.2 mV and the discriminator's own offset sigma 1.9 mV, against 3.2 and 1.8 mV on the first cut. One more 30-sample draw (`signoff sim signoff/necpix.toml offset --samples 30 --seed 2`) was started and stopped after 8 samples to leave the cores to run E, so its figure is not given; those 8 samples have a sigma of 0.039 fC. Other figures that the benches print in run E:

| Figure | tt | ss | ff |
|---|---|---|---|
| Gain at pre_out, 1 fC (mV/fC) | 52.1 | 47.6 | 56.2 |
| Threshold above the baseline (mV) | 5.20 | 4.77 | 5.62 |
| Injection capacitance (fF) and injected charge (fC) | 5.04, 0.997 | 5.51, 0.997 | 4.56, 0.997 |
| ENC from the sensor leakage's shot noise alone (e-) | 9.0 | 9.0 | 9.0 |
| Slope at mid-fall for 0.5, 1, 2.5 fC (mV/ns) | 0.60, 0.94, 1.56 | 0.60, 0.93, 1.51 | 0.62, 1.00, 1.70 |
| Time over the threshold at pre_out for 0.5, 1, 2.5 fC (ns) | 42, 67, 117 | 40, 63, 113 | 43, 67, 114 |
| disc_out time for 0.5, 1, 2.5 fC (ns) | 74, 100, 147 | 68, 94, 141 | 81, 103, 144 |
| 0.2 fC in the whole circuit: peak over the threshold (mV), time above it (ns) | 4.8, 21 | 5.6, 27 | 6.5, 25 |
| Baseline settled within 5 mV after enable (us) | 8.8 | 11.5 | 9.0 |
| Active current by block: bias, replica, preamplifier, driver, discriminator (uA) | 1.93, 1.73, 15.0, 9.39, 14.6 | | 2.54, 2.30, 19.9, 12.5, 19.5 |
| Off current by block, the preamplifier's with the sensor's 1 nA through Rs (nA) | 0.23, 0.12, 1.04, 0.01, 0.03 | | 1.36, 2.15, 1.93, 0.19, 0.76 |

The discharge slope grows with charge below about 80 mV of pulse height, because Mfb in weak inversion adds Idis (1 - exp(-v/Ut)) to its rest current; the Design failures document gives the detail under Discharge slope below 80 mV. disc_out stays high longer than the pulse stays over the threshold, by the hysteresis of about 1.3 mV. The active power at ff, which the specification does not bound, is 71.5 uW.

The weight of th_local is not 1/9 over its whole range. The th_local bench runs the extracted discriminator alone with th_global 6 mV above the rest level and steps th_local away from it, and the weight is the shift of the trip over that step, both taken between the centres of trip and release on a slow ramp of pre_out. The weight grows with th_local, because the th_local device carries more of the tail current as its gate rises and its transconductance grows with that current. At the ends of the range the trim moves the trip by -3.9 mV and +7.5 mV at ss, against +-5.6 mV for a fixed 1/9. The figures come from `signoff sim signoff/disc.toml th_local --corner C` at each corner, outside run E:

| th_local - th_global (mV) | -50 | -25 | -10 | +10 | +25 | +50 |
|---|---|---|---|---|---|---|
| Weight at tt | 0.083 | 0.097 | 0.106 | 0.117 | 0.127 | 0.144 |
| Weight at ss | 0.079 | 0.094 | 0.105 | 0.119 | 0.130 | 0.151 |
| Weight at ff | 0.088 | 0.099 | 0.107 | 0.117 | 0.125 | 0.138 |

The same runs give a trip 1.1, 0.7 and 1.6 mV below th_global at tt, ss and ff, trip and release 1.7 to 1.9 mV apart on the 21 mV/us ramp (the discriminator's delay both ways included), and the centre of a last period at th_local = th_global within 2 uV of the first.

The 38 tests of the erfc fit pass (`make test-fit`, 11 s).

The five sequencer rows are not from run E. They come from `signoff sim signoff/necpix.toml logic` and `signoff sim signoff/necpix.toml flow` on the sources of the commit that added the bench and the flow. The flow times the standard cells' own slow corner (1.08 V, 125 C) and fast corner (1.32 V, -40 C), and signoff records both figures under tt. The setup figure is the margin of the 2 ns bound on disc_out to hit; the clocked paths have 16.1 ns of setup slack at slow.

The model row's figures come from single runs of the model bench (`signoff sim signoff/necpix.toml model --corner tt`, and ss and ff), not from run E. The Model section gives the model's parameters and sweeps.

The model's measurement tests pass their 14 cases.

## Use

The main job runs the whole circuit at the typical corner, with the sequencer's RTL in the loop, and prints its figures:

    make function

The tests build the sequencer, both layouts and the model, run the sequencer's Icarus bench and reset test and the tests of the erfc fit of the flow's figure reader and of the model's measurement code (`make test`, under a minute), then run the sign-off whole on every configuration in signoff/ (necpix, preamp and disc) and print the open items:

    make check

The erfc fit reads a threshold scan, hits over injections against charge or threshold, as CSV with the columns value, hits and injections, and prints the 50% point and the width in the unit of the value column. It maximises the binomial likelihood, gives the errors from the Fisher information, and finds the edge (hits rising with charge, falling with threshold) unless it is given. An empty, truncated or garbled scan, values out of order, hits above injections, negative counts, a scan that never crosses 50% or crosses it both ways, too few points, or hits that do not follow an erfc end with a message and exit status 1:

    /usr/bin/python3 model/scurve.py scan.csv [--edge rising|falling]

The sequencer's two sign-off benches can be run alone. `make logic` runs the bench and the reset test in build/logic, and `make flow` runs the OpenROAD flow in build/flow, in about 3 minutes on 2 cores. After `make flow`, `make gatesim` runs the routed netlist in both benches with the kit's cell models and no delays:

    make logic
    make flow
    make gatesim

The crossed corners of the supply, temperature and process ranges run outside CI, one bench at a time:

    make crossed

The sweeps on the model run outside CI at one corner (tt, ss or ff) and write build/model:

    make model-sweeps MODEL_CORNER=tt

The sign-off command `signoff` must be on the PATH, with ngspice 45, Icarus Verilog, OpenVAF, Yosys, OpenROAD, Magic, Netgen, KLayout with its Python module (PYTHON_EXE, default python3) and the IHP SG13G2 kit under PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. Until every part of the specification is built, `signoff run` ends SIGNOFF OPEN, with every open item in signoff/pending.

## Files

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file: necpix_bias, necpix_replica, necpix_preamp, necpix_driver, necpix_disc, and the levels above, necpix_analog and necpix |
| rtl/ | The sequencer, necpix_seq.sv, and the wrapper that ngspice's d_cosim loads |
| benches/ | ngspice decks, one for each bench of signoff/necpix.toml, with the shared fixtures |
| layout/ | The klayout.db scripts of the drawn preamplifier and discriminator |
| flow/ | The sequencer's configuration, constraints and track and routing settings for the stock OpenROAD flow, the script that runs it, the timing report and the reader of its figures |
| model/ | The Verilog-A model, its extraction bench (a Python driver and three decks), the sweeps on it and the erfc fit of a threshold scan |
| scripts/ | The logic bench's command, the test log reader and the crossed-corner run |
| tests/ | The sequencer's Icarus bench, its reference model and list of known misses, the reset test, the tests of the erfc fit, of the flow's figure reader and of the model's measurement code with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | The locked limits, the configuration and the pending list |
| doc/ | The design review table, the design failures met, and the layout pictures that the layout scripts draw |

## Ports

| Port | Direction | Function |
|---|---|---|
| sensor | in | Sensor cathode, biased to vdda through a 1 Mohm rhigh inside the macro |
| th_global | in | Global threshold, 0.6 to 1.1 V, absolute |
| th_local | in | Local threshold, th_global +-50 mV, weight 1/9 near th_global and 0.08 to 0.15 over the range |
| enable | in | 1 powers up; 0 powers down and clears the sequencer at once. Must be held low until vdda, vddd and clk are valid |
| wake_count_11 to wake_count_0 | in | Clock cycles from the bias turning on to arming, clamped to 640 and 3968; static from 100 ns before enable rises until armed |
| clk | in | 40 MHz |
| aout | out | Pulse proportional to charge, into 200 fF |
| hit | out | Discriminator output, masked until armed |
| vdda, vddd, vss | supply | 1.14 to 1.26 V analog and logic supplies, common ground |

enable must stay low while the supplies ramp. With enable high and vdda still off, the sequencer would count and arm, and the preamplifier would then start with its base discharged, so its output would sit at the rail and give a hit for tens of microseconds. With vddd ramping and enable high, the sequencer would never be cleared. The wake bench ramps vdda with enable low before every wake-up and counts hits.

## Sequencer

bias_en rises on the third clock edge after enable, through a two-stage synchroniser. wake_count is sampled on the same edge and clamped to WAKE_MIN (640 cycles, 16 us) and 3968 cycles, and armed rises when the count expires, whatever the discriminator is doing. A latch passes armed only while disc_out is low, and hit is disc_out and the latch, so a pulse that is under way at arming is dropped whole and a threshold below the baseline cannot stop the macro from arming. A falling enable clears bias_en, armed and the latch at once. The recommended wake_count is 1600 (40 us). WAKE_MIN is at least the slowest settling plus 25%: the baseline comes within 5 mV of its final value 11.5 us after enable at ss and 11.7 us at the slowest crossing of the ranges (slow MOS at 1.14 V and 60 C, run D), so 16 us leaves 36%.

### Verification

The testbench tests/necpix_seq_tb.sv drives the RTL beside a reference model, tests/necpix_seq_model.sv, which shares no code or registers with it. The model counts the rising clock edges since enable last changed, holds the clamp limits as numbers, and passes a hit only for a disc_out edge later than the arming time. The bench compares bias_en, armed and hit with the model 0.2 ns after every input or output event, and the number of rising edges of each at the end of every case. Its 91 cases cover:

- wake_count 0, 1, 639, 640, 641, 1600, 3968, 3969 and 4095, each with a pulse while waking and one after arming, and arming within 100 us
- enable high for 2, 10 and 20 ns at six phases of the clock, and a glitch followed within a clock by a lasting rise
- enable low for 10, 20 and 5 ns during the synchroniser, during the count and after arming, at six phases, then a full wake-up
- disc_out rising 60 to 2 ns before arming and 2 to 60 ns after it, for 30 and 150 ns, then a second pulse
- disc_out high through expiry, released after arming or held through power-down
- enable falling during a hit, and wake_count changing after its sampling edge

Each mismatch prints a FAIL line, and the bench ends with `failures = N`. A failure listed in tests/seq_misses.txt is a known miss, which `make test` prints without failing; the list is empty. The sign-off row counts every failure, listed or not. The planted fault tests/faults/seq_hit_latch_bypass.patch gates hit with armed instead of the latch. The bench catches it with 42 failures, and `signoff run --only faults` passes on it.

The reset test, tests/necpix_seq_reset_tb.sv, powers the sequencer up five times, each instance from unknown registers: all inputs unknown and then known at once, enable low while the clock is still unknown, the clock running before enable is driven, all inputs floating and then enable low, and disc_out unknown while enable is low. From one clock period after enable falls, every output is checked after each event and every 5 ns through two wake-ups. Any X or Z counts in `reset_unknowns = N`.

### Implementation

flow/run.sh runs the stock OpenROAD flow (platform ihp-sg13g2 under FLOW_HOME) on the RTL with flow/config.mk and flow/constraint.sdc, all outputs in the run folder. It then reads the routed database in OpenROAD with both Liberty corners and the extracted parasitics (flow/report.tcl). flow/figures.py prints the worst setup and hold slack over the two corners, and the routing violations, which are the detailed router's final count plus the antenna violations of check_antennas. The flow repairs both corners (CORNERS slow fast) with 0.1 ns of hold and setup margin. The constraints set a 25 ns clock with 0.25 ns of uncertainty and a 5% derate, early and late, on every cell and wire. The clock tree leaves have at most 8 sinks. The tracks are on the cells' grid, and the fill has no decap cells and is placed before detailed routing.

| Result | Value |
|---|---|
| Cells after synthesis | 164, 2346 um2: 17 sg13g2_dfrbpq_1, 1 sg13g2_dlhq_1 |
| Cells after routing, fill aside | 217, 2956 um2 at 39% utilization |
| Worst setup slack on clk, slow | 16.1 ns |
| disc_out to hit, slow, against 2 ns | 0.41 ns |
| Worst hold slack, fast | 0.092 ns |
| Routing violations, antenna violations | 0, 0 |
| Flow time, 2 cores | 190 s |

Yosys maps every register with the clear on a falling enable to sg13g2_dfrbpq_1, with enable on RESET_B. The latch's clear becomes logic around a plain latch: sg13g2_dlhq_1 with GATE = NAND(disc_out, enable) and D = AND(enable, armed), so with enable low the latch is transparent and holds 0. The routed netlist passes the bench and the reset test in Icarus with the kit's cell models, without delays (`make gatesim`).

Registers to registers, wake_count (5 ns input delay) and bias_en and armed (5 ns output delay) are timed against clk, and disc_out to hit against a 2 ns bound. Three things are left untimed, as check_setup in the report lists. enable is a false path, so the recovery and removal of the 17 clears are not timed. This is safe because the second synchroniser stage and the counter hold their cleared values until the first stage has settled. The latch has no clock at its gate, so its D input is an unconstrained endpoint and the path from clk through armed and the latch to hit is not timed. hit has no output delay and is bounded only from disc_out. A disc_out edge that arrives while armed is changing at the latch, a few hundred picoseconds after the arming clock edge, can leave the latch undecided for that one pulse. The zero-delay benches don't show this.

### In the whole circuit

In ngspice the sequencer runs as its RTL in Icarus through d_cosim. Its outputs are buffered by kit standard cells at transistor level, so every analog switch sees a real CMOS edge. The clock reaches the sequencer's bridge from its pin with a 3 fF load and no cell, because a transistor-level clock buffer took most of the time steps of a whole-circuit run.

## Layout

The preamplifier and the discriminator are drawn by short klayout.db scripts in layout/, which place the kit's PCells (SG13_dev) and wire them with explicit paths and vias. `make layout` writes build/necpix_preamp.gds and build/necpix_disc.gds, and each script also draws the picture of its block in doc/.

| Block | Area (um2) | Extracted wiring (fF) | Matching |
|---|---|---|---|
| necpix_preamp | 2983 | 118 | The four Q1 instances side by side with Mfb, Mref and Cf beside them and a short base node under a grounded Metal3 plate; a grounded line between the base and the cell edge where pre_out, enb and vbp leave |
| necpix_disc | 5249 | 184 | The pre_out device against the th_global and th_local devices common-centroid in four rows with dummies at the ends; the mirror interdigitated |

The extracted preamplifier gives about 9% less gain at pre_out than its schematic, from 1.2 fF of coupling between the base and the output nets. Cc's TopMetal1 top plate is on the base, so the level above must keep digital wires off TopMetal2 over it. pre_out and feedback are separate pins of the preamplifier, which necpix_analog joins, so that the stability bench can open the loop.

![necpix_preamp](doc/necpix_preamp_layout.png)
![necpix_disc](doc/necpix_disc_layout.png)

## Benches

| Bench | What it runs | Wall time at tt, run E |
|---|---|---|
| gain | A 1 fC pulse for the threshold, then 1 fC from the operating point; charge, baseline and peaks at pre_out and aout | 115 s |
| noise | The gain transient, then .noise at aout from 1 kHz to 10 GHz with the sensor leakage's shot noise, and again without it | 140 s |
| linearity | A 1 fC pulse for the threshold, then eight charges from 0.2 to 4 fC, 2.5 us apart; least-squares INL to 2.5 and 4 fC; slope at mid-fall, time over the threshold at pre_out and disc_out time at 0.5, 1 and 2.5 fC | 817 s |
| offset | One mismatch sample: th_global falls at 10 mV/us through the trip, then two 1 fC pulses with the threshold above the trip, the second for the sample's gain at pre_out; 30 samples at tt | 286 s a sample |
| wake | Whole circuit: vdda falls to 0 and ramps up again with enable low, then enable at 2 us with wake_count 0; threshold set 3 us before arming; settling, arming and every hit | 558 s |
| power | Whole circuit, powered down to 2 us, then on; vdda current averaged over 1.4 us off and 2 us on, and every block's share through a 0 V source on its supply pin | 478 s |
| function | Whole circuit: 2.5 fC powered down and waking, 2.5 fC 20 ns before arming, then 0.05, 0.2, 1 and 2.5 fC armed; each armed pulse's peak over the threshold and time above it | 644 s |
| preamp_gain | The drawn preamplifier alone with its neighbours as schematics: gain at pre_out for 1 fC (signoff/preamp.toml) | 77 s |
| disc_delay | The drawn discriminator alone with the bias and its next cell: delay from a 5 mV step over the threshold, trip point and hysteresis (signoff/disc.toml) | 56 s |
| th_local | The drawn discriminator alone with the bias and its next cell: trip and release on a 21 mV/us ramp of pre_out at th_local - th_global of 0, +-10, +-25 and +-50 mV, and the weight of th_local at each (signoff/disc.toml, no row, so `signoff run` leaves it out) | 130 s, outside run E |
| stability | Loop gain of the preamplifier and the replica by double injection, 1 kHz to 10 GHz, with the threshold 6 mV above the baseline | 14 s |
| startup | Bias rails from enable and from a 10 us vdda ramp, to within 5%; a final unit current under half of its 1 uA fails | 599 s |
| logic | The sequencer's Icarus bench against its reference model, and the reset test; no corners | 4 s, alone |
| flow | The sequencer through the stock OpenROAD flow, then timing at the slow and fast corners on the extracted wiring and the routing counts; no corners | 193 s, alone on 2 cores |
| model | Whole circuit: 1 fC for the threshold, then 1, 0.2 and 10 fC; driver and discriminator in DC; then the model on the same pulses until its figures agree; gain at aout at 1 fC, model against transistors (command model/extract.py) | 96 s, outside run E |

The times are the wall time of each bench at tt in run E, the logic and flow benches aside, with up to eight simulations sharing the machine's eight cores, so one alone runs faster. Run E took 49 minutes of wall time and 310 minutes of CPU for the three configurations, with a second offset draw sharing the machine for its first half.

Charge is injected through a 5 fF cap_cmim from a 50 ohm source with 100 ps edges. Each deck measures that capacitor at its corner on a copy of it and scales the step to it, and the charge it prints is that capacitance times the step across the injection capacitor. Steps accumulate instead of returning, because a slow return would inject the opposite charge into the sensor bias network. The threshold sits at its operating point in every bench: th_global, with th_local tied to it, 0.1 fC above the settled baseline, where the discriminator fires on a pulse. A threshold parked far away turns the input pair's pre_out device off and removes its load, which raised the gain at tt by 8%. The front-end benches start from the DC operating point, take the pre_out gain of a 1 fC pulse with the threshold 6 mV above the baseline, and then set it 0.1 fC above (the offset bench 0.1 fC above its sample's trip). The function deck stops 4 us before arming to set th_global 6 mV above the baseline for its 1 fC gain pulse, stops again 1 us before arming to set it 0.1 fC above the settled baseline from that gain, and resumes. The wake, power, startup and stability benches, which inject no charge, use 6 mV (about 0.1 fC). ENC is an estimate from the small-signal noise at the operating point, because devices are silent in an ngspice transient. Loop gains are measured by Middlebrook's double injection between two ports that necpix_analog joins (pre_out and feedback on the preamplifier, collector and sense on the replica). The beta-multiplier bias has no amplifier, so it has no loop of its own beyond its start-up.

## Model

model/necpix_frontend.va describes the signal path for the records too long for the transistors. OpenVAF compiles it into build/necpix_frontend.osdi (`make model`), and ngspice loads it with pre_osdi. Electrons leaving the input iin, which is held near vss, wait at the amplifier's input and move onto the effective feedback capacitance cf with the time constant rise_time. The feedback removes them at idis (1 - exp(-v/knee)) + v/saturation_resistance, where v is the stored pulse and the knee follows from rest_resistance, so a small pulse decays with cf times rest_resistance and a large one falls at about idis/cf, faster as it grows. pre_out is the baseline plus the stored pulse, clipped smoothly at the headroom. aout follows with the follower's gain and offset. disc_out comes from a tanh comparison of pre_out with (8 th_global + th_local)/9 plus disc_offset, on a state node that the hysteresis holds on its side and decision_time delays. The model is continuous in time and has no event functions.

The model bench takes the parameters at each corner from the same whole analog circuit as the gain bench, with the threshold 0.1 fC above the settled baseline: 1 fC for the gain at pre_out, the 10 to 90% rise and the discriminator's delay, 0.2 fC for the decay at rest, and 10 fC for the headroom and the falling rate against height between 15% and 60% of it. A DC sweep of the driver and the discriminator, with pre_out from a source, gives the follower's gain over the 1 fC swing, its offset, the trip and the hysteresis. The model then runs the same pulses, and cf, idis, saturation_resistance, rest_resistance, rise_time, headroom and decision_time are each scaled by the ratio of the transistor figure to the model's until all agree within 0.5%. The follower is not fitted to the pulse, so gain_error_pct compares the gain at aout at 1 fC through the follower's DC curve. Each run leaves model_parameters.json in its run folder. The transistor part is a 1.3 us and a 5.5 us transient with a 1 ns step limit and three DC sweeps.

| Parameter (figure of the model bench) | tt | ss | ff |
|---|---|---|---|
| Effective feedback capacitance, cf_ff (fF) | 15.5 | 16.5 | 14.5 |
| Discharge current, idis_na (nA) | 14.9 | 14.3 | 18.6 |
| Rest resistance, rest_mohm (Mohm) | 1.13 | 0.93 | 1.38 |
| Saturation resistance, saturation_mohm (Mohm) | 8.7 | 7.7 | 10.2 |
| Rise time constant, rise_ns (ns) | 2.75 | 3.14 | 2.47 |
| Headroom above the baseline, headroom_mv (mV) | 410 | 338 | 483 |
| Baseline, baseline_mv (mV) | 725 | 757 | 681 |
| Follower gain, follower_gain | 0.869 | 0.870 | 0.867 |
| Follower offset, follower_offset_mv (mV) | 314 | 367 | 259 |
| Discriminator offset, disc_offset_mv (mV) | -1.79 | -1.49 | -2.33 |
| Hysteresis, hysteresis_mv (mV) | 1.09 | 0.89 | 1.13 |
| Decision time constant, decision_ns (ns) | 8.5 | 10.1 | 7.3 |
| Gain at aout, 1 fC, transistors and model (mV/fC) | 46.19, 45.31 | 41.86, 41.57 | 49.93, 48.82 |
| Time over the threshold at pre_out, 1 fC, transistors and model (ns) | 66.8, 71.1 | 63.5, 67.9 | 66.7, 71.6 |

cf, idis and the resistances are seen from the injected charge, which reaches Cf through Cc, so idis is not the 20 nA that the replica sets. The model reads 0.7 to 2.2% under the transistors at aout, because the discriminator kicks vbn when it fires and lifts aout by up to 3 mV (Design failures, Discriminator kick on aout), and its time over the threshold at 1 fC is 6 to 7% long.

`make model-sweeps` runs the model and noise benches at MODEL_CORNER, then model/sweeps.py on that corner's parameters. It writes, in build/model, charge_sweep_CORNER.csv (17 charges from 0.1 to 10 fC: peaks at pre_out and aout, gain, time over the threshold at pre_out and disc_out time), tot_curve_CORNER.csv (40 charges), threshold_scan_CORNER.csv (columns value, hits and injections, as the erfc fit takes them) and summary_CORNER.txt, which also lists every step that failed; the target then fails. The charge sweep and the time-over-threshold curve keep the threshold 0.1 fC above the baseline. The threshold scan sets it 0.2 fC above, injects each of 21 charges from 0.1 to 0.3 fC 100 times, and adds a gaussian noise current (trrandom with fixed seeds, 0.5 ns steps) sized so that the rms at aout equals the ENC of the noise bench times the model's gain. The scan's mean and width below are read from the 16, 50 and 84% points by interpolation, not fitted.

| Model sweep | tt | ss | ff |
|---|---|---|---|
| Gain at aout, 1 fC (mV/fC) | 45.3 | 41.6 | 48.8 |
| Peak-amplitude INL, 0.2 to 2.5 fC (%) | 1.02 | 1.15 | 0.93 |
| Charge at which the peak falls 5% under that line (fC) | 7.6 | 6.8 | 8.5 |
| Largest peak at aout (mV) | 356 | 294 | 419 |
| Time over the threshold, slope over 0.5 to 2.5 fC and 2.5 to 10 fC (ns/fC) | 41.7, 17.7 | 41.2, 17.0 | 38.4, 17.5 |
| Noise rms at aout, from the ENC (e-) of the noise bench (mV) | 1.00 (138) | 0.92 (138) | 1.12 (143) |
| Hits without charge, 100 windows | 0 | 0 | 0 |
| Scan with the threshold 0.2 fC above the baseline: mean (fC), width (e-) | 0.201, 186 | 0.212, 201 | 0.180, 148 |

The scan is wider than the ENC, partly because a 0.2 fC pulse has about 9% less gain than 1 fC; the rest of the difference has not been analysed. The model's INL is above the transistors' (0.69% at tt), because its small pulses lose a little more height while they rise.

## Tools

The project needs `signoff`, the tested sign-off command of this machine (`signoff help`), ngspice 45 with XSPICE and its Icarus bridge (ivlng), Icarus Verilog 13, OpenVAF for the model, Yosys 0.69 with its built-in slang frontend, OpenROAD 26Q2 with the OpenROAD flow scripts under FLOW_HOME, KLayout's Python module for the layout scripts, GNU make, Python 3 with numpy, scipy and pytest for the erfc fit and the tests, and the IHP SG13G2 kit under PDK_ROOT. signoff runs KLayout's DRC, Magic's extraction and Netgen's LVS on the drawn blocks. CI installs make, Python, numpy, scipy and pytest from Debian's packages.
