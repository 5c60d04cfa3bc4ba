# necpix

necpix is a power-pulsed charge front-end hard macro for one pixel of a monolithic SiGe pixel detector chip in IHP SG13G2. An npn13G2 common-emitter preamplifier integrates the electrons collected by the sensor on a small feedback capacitor. Its feedback resistor is a PMOS biased at a few nanoamps through a diode-connected reference on the output, so the same device carries the input transistor's base current and removes each pulse at a bounded current, and the pulse returns to baseline in a time that grows with its charge. A source follower drives the analog output, an NMOS-pair discriminator compares the preamplifier output with a threshold, and a switched bias generator with its own start-up feeds every block. A synchronous sequencer written in SystemVerilog powers the analog blocks up and down between spills and masks hits until a programmed wake count has expired.

The datasheet, doc/datasheet.rst, describes the ports and the operation and gives every figure with its corner, its source and its run.

## Status

Every part of the specification is built. The work beyond it has given the baseline its hold (a diode-connected PMOS sensor bias, the feedback current's cascode in the preamplifier, an NMOS level sense in the replica, wire loads from a floorplan, and rows of the project's own on the supply step, overload, time over threshold and baseline drift) and a per-pixel threshold trim. trim[4:0] drive necpix_trim, a 5-bit sign-magnitude current DAC from vbn into the discriminator's first stage, with one set of units for each sign and each group of units switched by the bit and the sign, decoded with kit cells at the pins. Three rows of the project's own guard it (trim_range, trim_step_largest, trim_step_smallest), and the offset bench trims each of its 30 mismatch samples to one common target (trimmed_offset).

The main rows at their worst corner in run R, `bash .ci/run` on a clean clone with an empty HOME, with the preamplifier and discriminator extracted from their layouts and the other blocks as schematics (the model row compares the model with those transistors). The datasheet gives every figure with its run.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Charge gain at 1 fC, aout into 200 fF (mV/fC) | at least 35 | 42.5 | ss | extracted |
| ENC, estimate from .noise (e-) | at most 200 (stretch 130) | 125 | ss | extracted |
| Peak-amplitude INL, 0.2 to 2.5 fC (%) | at most 3 | 1.02 | ss | extracted |
| Threshold offset sigma before trim, 30 samples (fC) | at most 0.06 | 0.0547 | tt | extracted, mismatch |
| Threshold offset sigma after trim, the same samples (fC) | at most 0.008 | 0.0041 | tt | extracted, mismatch |
| Trim range, smaller shift at codes +15 and -15 (fC) | at least 0.17 | 0.207 | ss | extracted |
| Trim steps, largest (mean steps) | at most 1.5 | 1.034 | ff | extracted |
| Trim steps, smallest (mean steps) | at least 0.5 | 0.968 | ss | extracted |
| Wake-up (us) | at most 100 | 16.1 | tt | extracted |
| Analog active power (uW) | at most 70 | 51.5 | tt | extracted |
| Analog power-down current, vddd 1.14 V (nA) | at most 100 | 49.9 | ff | extracted |
| Whole circuit, wrong or missing hits | 0 | 0 | tt | extracted |
| Least loop phase margin (deg) | at least 45 | 77.5 | ff | extracted |
| vdda steps of +-10 mV while armed, errors | 0 | 0 | tt | extracted |
| 50 fC overload, errors | 0 | 0 | tt | extracted |
| Time over threshold, 1 to 4 fC, departure from a line (%) | at most 5 | 1.35 | ff | extracted |
| Baseline movement, arming to 1 ms (mV) | at most 0.5 | 0.324 | ff | extracted |
| Model gain against the transistors (%) | at most 5 | 0.75 | ss | model |
| Preamplifier alone, gain at pre_out (mV/fC) | at least 41 | 50.4 | ss | extracted |
| Discriminator alone, delay at 5 mV, trim codes -15, 0 and +15 (ns) | at most 14 | 13.79 | ss | extracted |

Run R is `bash .ci/run` on a clean clone of commit 8fcc999, started with an empty HOME. Its first seven minutes shared the machine with a first start of the same run in a clone that had been removed, which ended at once, and three low-priority offset draws (run T) ran beside it. signoff/disc.toml ended SIGNOFF PASS and every row of signoff/necpix.toml passed (26 of 26 items, 1836 s for the spec group); signoff/preamp.toml ended SIGNOFF PASS. signoff/necpix.toml ended SIGNOFF FAIL on one planted fault: the replica fault's stability run at tt found no operating point, so the fault was not counted as caught, while the other four were caught; that fault is now listed in signoff/pending. Run R took 58 minutes of wall time and 326 minutes of CPU on eight cores. The longest single runs, as the largest CPU time seen for each ngspice process, were the whole-circuit benches: function 865 s (ss), power 835 s (tt) and wake 765 s (ss); then start-up 313 to 335 s, noise 245 s, gain 232 s and the trim bench 200 to 260 s at each corner, and each offset sample well under a minute. The spec groups of signoff/disc.toml and signoff/necpix.toml took about 255 minutes of CPU in all.

signoff/pending holds three items: the replica fault above and two figures. The threshold offset before trim meets its row on CI's draw, and three other 30-sample draws at tt were run outside CI on the same circuits (run T, `signoff sim signoff/necpix.toml offset --samples 30 --seed N`):

| Seed | Samples run | Before trim (fC) | After trim (fC) |
|---|---|---|---|
| CI's (run R) | 30 | 0.0547 | 0.0041 |
| 101 | 27 of 30 | 0.0368 | 0.0045 |
| 202 | 30 | 0.0421 | 0.0045 |
| 303 | 29 of 30 | 0.0538 | 0.0046 |

The three other draws pool to 0.0448 fC over the samples that ran; samples 28 to 30 of seed 101 were still running and sample 29 of seed 303 passed signoff's 30-minute limit as a low-priority job beside run R, so no draw of those two is whole.

The item stays open until three such draws pool at 0.045 fC or less. The whole-circuit benches (function, wake and power) take more than the 8 minutes of one core aimed at for every run (run R: 765 to 865 s).

## Use

The main job runs the whole circuit at the typical corner, with the sequencer's RTL in the loop, and prints its figures:

    make function

The tests build the sequencer, both layouts and the model, run the sequencer's Icarus bench and reset test and the tests of the erfc fit, of the flow's figure reader and of the model's measurement code (`make test`, under a minute), then run the sign-off whole on every configuration in signoff/ (disc, necpix and preamp) and print the open items:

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

With MODEL_OFFSETS set to the spec/offset folder of an offset bench run (after `make check`, build/signoff/necpix/spec/offset), the sweeps at tt also run threshold scans of the sampled pixels as one matrix, before and after trim, through the erfc fit.

After `make check`, the datasheet's runs outside CI (the supply rejection, the th_local weight, the model sweeps at every corner and the matrix scans at tt) and its curves in doc/ are made by:

    make datasheet

The sign-off command `signoff` must be on the PATH, with ngspice 45, Icarus Verilog, OpenVAF, Yosys, OpenROAD, Magic, Netgen, KLayout with its Python module (PYTHON_EXE, default python3) and the IHP SG13G2 kit under PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. Until every part of the specification is built, `signoff run` ends SIGNOFF OPEN, with every open item in signoff/pending.

## Files

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file: necpix_bias, necpix_replica, necpix_preamp, necpix_driver, necpix_disc, necpix_trim, the wire loads between them from a floorplan (necpix_wires), and the levels above, necpix_analog and necpix |
| rtl/ | The sequencer, necpix_seq.sv, and the wrapper that ngspice's d_cosim loads |
| benches/ | ngspice decks, one for each bench of signoff/necpix.toml, with the shared fixtures |
| layout/ | The klayout.db scripts of the drawn preamplifier and discriminator |
| flow/ | The sequencer's configuration, constraints and track and routing settings for the stock OpenROAD flow, the script that runs it, the timing report and the reader of its figures |
| model/ | The Verilog-A model, its extraction bench (a Python driver and three decks), the sweeps on it and the erfc fit of a threshold scan |
| scripts/ | The logic bench's command, the test log reader, the crossed-corner run and the datasheet's curves |
| tests/ | The sequencer's Icarus bench, its reference model and list of known misses, the reset test, the tests of the erfc fit, of the flow's figure reader and of the model's measurement code with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | The locked limits, the configuration and the pending list |
| doc/ | The datasheet with its curves, the design review table, the design failures met, and the layout pictures that the layout scripts draw |

## Tools

The project needs `signoff`, the tested sign-off command of this machine (`signoff help`), ngspice 45 with XSPICE and its Icarus bridge (ivlng), Icarus Verilog 13, OpenVAF for the model, Yosys 0.69 with its built-in slang frontend, OpenROAD 26Q2 with the OpenROAD flow scripts under FLOW_HOME, KLayout's Python module for the layout scripts, GNU make, Python 3 with numpy, scipy and pytest for the erfc fit and the tests, matplotlib for the datasheet's curves (`make datasheet`, outside CI), and the IHP SG13G2 kit under PDK_ROOT. signoff runs KLayout's DRC, Magic's extraction and Netgen's LVS on the drawn blocks. CI installs make, Python, numpy, scipy and pytest from Debian's packages.
