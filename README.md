# regenslicer

regenslicer is a nanopower ASK demodulator hard macro for a battery-free 13.56 MHz tag on SKY130. It
rectifies the coil voltage into an envelope, compares the envelope with its own running average less a
designed offset, and drives a data bit that is high while the carrier is notched. The threshold follows
the coupling, so an unmodulated carrier never crosses it. The macro draws about 1 uW from 1.8 V.

```
                  env              env_sel
 rf --> envelope_detector --> test_mux --+----------------------> comparator --> dout
              ^ nbias         ^  ^  |    |                        inp  ^ inn   ^ pbias
              |            test tin |    +--> averaging_filter --------+       |
              |                     |            ^ pbias  avg |                |
              |     tavg <----------+---- (avg, test mode) ---+                |
              |                                                                |
        beta_reference -------------------------------------------- pbias ----+
```

The envelope detector is a Dickson doubler of diode-connected nfet_01v8_lvt and MIM capacitors with a
bleed sink mirrored from the reference. The averaging filter is a back-to-back pfet_01v8 pseudo-resistor
into about 3 pF, with a nanoamp tracking follower in parallel that sets its time constant. The comparator
has a pfet_01v8_lvt input pair whose average-side device is five times wider, which places the falling
trip point 75 to 88 mV below the average. The pair is folded: its drains sink into long nfet units held
near 0.15 V by cascodes, so it keeps slicing with the average forced down to 0.1 V, and a latch of equal
pfet units on the folded branch adds 36 to 38 mV of hysteresis. A beta-multiplier reference on
res_high_po biases every block, and a transmission-gate test multiplexer lets a tester force the average
and ramp the comparator input.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf | input | coil node, 0.5 to 0.7 V peak at 13.56 MHz |
| dout | output | data, high while a notch is detected, drives one sky130_fd_sc_hd flip-flop input |
| test | input | static test select, high for test mode |
| tin | input | tester's DC ramp, routed to the comparator's envelope input in test mode |
| tavg | inout | average node, forced by the tester in test mode |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground and substrate |

## Results

The figures below come from the CI run of `.ci/run` on commit b71156d in a clean clone with an empty
HOME, on 2026-12-24 (runs/ci.md). `signoff run signoff/regenslicer.toml` ended SIGNOFF OPEN and
`signoff run signoff/comparator.toml` ended SIGNOFF PASS. In every row the comparator is simulated from
its extracted layout (capacitance only) and the other four blocks from their schematics, with estimated
wire loads and junction areas, which is why signoff labels each status "on the schematic". The corners
are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high resistance and capacitance), ff_hot (1.98 V, 70 C, low
resistance and capacitance), fs_cold and fs_hot (the kit's fs section, slow nfet and fast pfet, at
1.62 V, 0 and 70 C). Mismatch is 30 fixed-seed samples at tt.

| Row | Limit | Measured (worst first) | Where | Status |
|---|---|---|---|---|
| function_tt, pattern at tt | 0 bit errors | 0 | tt, 0.5 and 0.7 V, 30% and 100% | met |
| pattern_weak | 0 bit errors | 0 | five corners, 0.5 V, 30% | met |
| pattern_strong | 0 bit errors | 0 | five corners, 0.7 V, 100% | met |
| pulse_width, 3 us notch | 2 to 4 us | 3.82 us, least 2.60 us | ff_hot 0.7 V 100%, ss_cold 0.5 V 30% | met |
| trip_fall | 40 to 100 mV | 88.4 mV, least 75.4 mV | fs_hot 0.9 V, ss_cold 0.1 V | met |
| hysteresis | 15 to 45 mV | 38.3 mV, least 35.7 mV | fs_hot 0.9 V, ss_cold 0.1 V | met |
| random_offset, every sample | at most 20 mV | 9.9 mV | tt, 30 samples | met |
| quiescent_power | at most 2.0 uW | 0.988 uW | tt | met |
| startup, reference settling | at most 50 us | 1.17 us | ss_cold | met |
| follower_margin | at least 60 deg | 87.9 deg | ff_hot | met |
| reference_current (stretch) | 60 to 160 nA | 82.5 to 128.5 nA | ss_cold, ff_hot | met |
| model_agreement | at most 0.3 us | not measured | | open, no model yet |
| model_ber (stretch) | below 1e-3 | not measured | | open, no model yet |
| carrier_weak, bench's rf peak | 490 to 510 mV | 500.4 to 500.6 mV | five corners | met |
| carrier_strong, bench's rf peak | 686 to 714 mV | 700.6 to 700.9 mV | five corners | met |
| envelope_level at 0.5 V peak | at least 450 mV | 139.6 mV, up to 441.2 mV | fs_cold, ff_hot | missed, out of reach with these diodes |
| envelope_floor at 0.5 V peak | at least 130 mV | 139.6 mV | fs_cold | met |
| envelope_ripple | at most 25 mV | 21.1 mV | ff_hot 0.7 V | met |
| envelope_well | at most 1 nA | 0 nA | five corners | met |
| average_dc | at most 5 mV | 3.03 mV | fs_cold | met |
| average_settling, 2 ms after a step | at most 10 mV | 6.35 mV | ss_cold | met |
| average_train | at most 10 mV | 7.19 mV | ff_hot | met |
| follower_offset, sigma | at most 2 mV | 1.54 mV | tt, 30 samples | met |
| comparator_skew, 20 mV overdrive | at most 0.3 us | 0.058 us | fs_cold 0.9 V | met |
| comparator_headroom, inp at 0 V | at least 100 mV | 157 mV | fs_hot 0.9 V | met |
| offset_sigma, falling trip | at most 4 mV | 5.29 mV | tt, 30 samples | missed, listed as open |

The first eleven rows are the specification's (follower_margin is the lock's stability row), and the
rest are the project's own rows from the design reviews. The extracted comparator switches in 1.25 to
1.90 us at 20 mV of overdrive (ff_hot to ss_cold), about twice its schematic delay, with both edges
within 0.06 us of each other. In its own configuration the comparator has no DRC error, matches its
schematic in LVS (59 devices, 6 ports), carries 396 fF of wiring, and holds its skew row at the five
corners (0.060 us at most); the planted layout fault (the latch dummies tied to left) is caught there.

The 3 us notch was to give 2.4 to 3.6 us on the schematic so that extraction had room. It gives 2.60 to
3.82 us with the comparator extracted, so the long end misses that budget at ff_hot, 0.7 V peak and full
depth while the specification's 2 to 4 us holds. The reason is in the design notes (Pulse width of a
3 us notch). The crossings outside the locked corners are in runs/crossings.md, and the check of the
average's preset against a long run is in runs/average_preset.md.

The open items, each with its reason, are in signoff/pending, which CI prints.

![rf, env, avg and dout of the pattern bench at tt](doc/pattern_tt.png)

The plot above is the pattern bench at tt, 0.5 V peak and 30% depth, on the schematic, written by
`make pattern`.

## Getting started

The project needs ngspice, Magic, netgen, KLayout, the sky130A kit under PDK_ROOT, and `signoff`, the
sign-off command of this machine. On a fresh machine with those tools:

```
git clone <this repository> regenslicer && cd regenslicer
bash .ci/run
```

`.ci/run` installs the Python packages of requirements.txt, checks that the tools are on PATH, and runs
`make check`, which is the test command: pytest on the product code, the drawn blocks built from their
Magic scripts, then `signoff run` on every configuration in signoff/. The last line of a sign-off is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Make targets

| Target | Runs |
|---|---|
| make pattern | the pattern bench at tt, 0.5 V peak and 30% depth, printing the sent and recovered bits and writing doc/pattern_tt.png |
| make check | pytest, the layouts, then `signoff run` on every configuration in signoff/ |
| make layout | builds each drawn block from its script in layout/ into build/layout (the .mag and GDS are never committed) |
| make layout-png | the layout plots in doc/, such as doc/comparator_layout.png |
| make sim BENCH=ramp CORNER=ss_cold AT="vavg=0.4" | one bench at one corner, with any bench parameters |
| make cases | regenerates the synthetic records in tests/cases/ from tests/cases/make_cases.py |
| make long-average | 4 ms of unmodulated carrier at fs_cold with avg started 20 mV below its preset, which checks the preset of the pattern and notch benches (runs/average_preset.md); 30 to 40 minutes |
| make crossings | the shortest bench of each block at the six crossings outside the lock, in a scratch clone of the current commit, writing runs/crossings.md (JOBS=1 runs one simulation at a time) |

## Layout

The comparator is the first block drawn. layout/comparator.tcl places the kit's device generators and
paints its own wires in Magic: the 1 : 5 input pair as two rows of w = 8 um fingers with inp's two fingers
on the common centroid and a dummy at each row end, the latch units of both sides interdigitated around
one centroid with dummies, and the folding sinks interleaved foldl and foldr in one column with the
half-width unit at its centre. An n-tap ring holds the pfets and a p-tap ring the nfets. The block is
about 69 by 43 um. signoff/comparator.toml judges it alone (DRC, LVS, extraction and the delay skew row
at the five corners), and every row of signoff/regenslicer.toml simulates its extracted netlist. The
other four blocks and the top level are not drawn yet.

![the comparator's layout](doc/comparator_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one hand-written subcircuit per block, and the top level regenslicer.spice |
| layout/ | the Magic script of each drawn block, and the plot script |
| benches/ | ngspice decks of every row, with the carrier, pad and output-load fragments |
| regenslicer/ | the pulse counter, the ramp-record procedure and the settling measure, run as the benches' post scripts |
| tests/ | pytest of the product code, with its synthetic records in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations (the macro's and the comparator's), the copy of the locked limits, and the open items |
| doc/ | the design review, the design notes and the plots |
| runs/ | wall times of the benches and of CI, the recorded attempts on the envelope level, the long run of the average and the crossings, with the commands that made them, and the crossing script |
