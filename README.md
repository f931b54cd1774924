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

The table below comes from the CI run of `.ci/run` on commit 4b6757f in a clean clone with an empty HOME, on
2026-12-24 (runs/ci.md). In every transistor row the five blocks are simulated from their extracted
layouts (capacitance only), and the wires between the blocks are the estimated loads of the macro's
netlist, because the top level is not drawn yet. signoff labels a status "on the schematic" where the
bench also holds the kit's flip-flop as the output load, which is simulated from its SPICE netlist.
model_agreement compares the Python model with those transistors, and model_ber is the model's alone. The
corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high resistance and capacitance), ff_hot (1.98 V,
70 C, low resistance and capacitance), fs_cold and fs_hot (the kit's fs section, slow nfet and fast pfet,
at 1.62 V, 0 and 70 C). Mismatch is 30 fixed-seed samples at tt. Where a row runs at several coil
levels, depths or forced averages, a cell gives the least and the greatest figure. The same table, with
the model's figures, is in the datasheet (doc/datasheet.rst).

<!-- results table: written by python3 -m regenslicer.datasheet -->
Written by python3 -m regenslicer.datasheet from the CI run of commit 4b6757f.

| Row | Limit | Unit | tt | ss_cold | ff_hot | fs_cold | fs_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | at most 0 |  | 0 |  |  |  |  | five blocks extracted | met on the schematic |
| pattern_weak | at most 0 |  | 0 | 0 | 0 | 0 | 0 | five blocks extracted | met on the schematic |
| pattern_strong | at most 0 |  | 0 | 0 | 0 | 0 | 0 | five blocks extracted | met on the schematic |
| pulse_width | 2 to 4 | us | 2.844 to 3.549 | 2.502 to 3.307 | 3.085 to 3.769 | 2.559 to 3.446 | 2.517 to 3.352 | five blocks extracted | met on the schematic |
| trip_fall | 40 to 100 | mV | 78.6 to 80.51 | 75.4 to 77.34 | 83.94 to 86 | 78.84 to 80.42 | 85.95 to 88.38 | five blocks extracted | met on the schematic |
| hysteresis | 15 to 45 | mV | 36.17 to 37.32 | 35.67 to 36.99 | 36.83 to 37.93 | 35.69 to 36.76 | 37.03 to 38.26 | five blocks extracted | met on the schematic |
| random_offset | at most 20 | mV | 0.316 to 8.493 |  |  |  |  | five blocks extracted | met on the schematic |
| quiescent_power | at most 2 | uW | 0.9875 |  |  |  |  | five blocks extracted | met on the schematic |
| startup | at most 50 | us | 0.825 | 13.78 | 0.125 | 4.825 | 0.275 | five blocks extracted | met |
| model_agreement | at most 0.3 | us | 0.0161 to 0.069 | 0.0329 to 0.122 | 0.0054 to 0.1048 | 0.0001 to 0.1413 | 0.0116 to 0.1726 | model against five blocks extracted | met on the schematic |
| follower_margin | at least 60 | deg | 88.25 | 88.43 | 88.09 | 88.41 | 88.37 | five blocks extracted | met |
| model_ber (stretch) | at most 0.001 |  | 0 | 0 | 0 | 0 | 0 | model | met on the schematic (stretch) |
| reference_current (stretch) | 60 to 160 | nA | 100.1 | 82.51 | 129.9 | 91.4 | 109 | five blocks extracted | met (stretch) |
| carrier_weak | 490 to 510 | mV | 500.5 | 500.5 | 500.4 | 500.4 | 500.4 | five blocks extracted | met on the schematic |
| carrier_strong | 686 to 714 | mV | 700.7 | 700.7 | 700.6 | 700.5 | 700.7 | five blocks extracted | met on the schematic |
| envelope_level | at least 450 | mV | 274.7 | 154.9 | 438.3 | 137 | 282.3 | five blocks extracted | missed |
| envelope_floor | at least 130 | mV | 274.7 | 154.9 | 438.3 | 137 | 282.3 | five blocks extracted | met |
| envelope_ripple | at most 25 | mV | 15.32 to 19.61 | 13.52 to 17.98 | 17.8 to 22.51 | 14.89 to 19.18 | 15.51 to 20.26 | five blocks extracted | met |
| envelope_well | at most 1 | nA | 0 | 0 | 0 | 0 | 0 | five blocks extracted | met |
| average_dc | at most 5 | mV | 1.282 | 1.15 | 2.801 | 3.034 | 1.705 | five blocks extracted | met |
| average_settling | at most 10 | mV | 2.983 | 7.727 | 2.887 | 2.077 | 3.38 | five blocks extracted | met |
| average_train | at most 10 | mV | 6.025 | 4.811 | 8.091 | 5.605 | 6.808 | five blocks extracted | met |
| follower_offset | at most 2 | mV | 1.623 |  |  |  |  | five blocks extracted | met |
| comparator_skew | at most 0.3 | us | 0.04554 to 0.0521 | 0.04292 to 0.0556 | 0.03971 to 0.0453 | 0.05217 to 0.0578 | 0.03566 to 0.04498 | five blocks extracted | met on the schematic |
| comparator_headroom | at least 100 | mV | 386.2 to 410.5 | 490 to 511.9 | 251.5 to 281.4 | 293.9 to 316.8 | 157.1 to 186 | five blocks extracted | met on the schematic |
| offset_sigma | at most 4 | mV | 4.249 |  |  |  |  | five blocks extracted | missed on the schematic |
<!-- end of results table -->

The rows down to reference_current are the locked rows (follower_margin is the stability row), and the
rest are the project's own rows from the design reviews. The comparator switches in 1.24 to 1.90 us at
20 mV of overdrive (ff_hot to ss_cold), with both edges within 0.058 us of each other. Each block also
signs off alone in its own configuration (see Layout below), and the planted layout faults are caught
there.

The 3 us notch gives 2.50 to 3.77 us, inside the specification's 2 to 4 us. The plan's budget of 2.4 to
3.6 us is missed at the long end at ff_hot, 0.7 V peak and full depth, for the reason given in the design
notes (Pulse width of a 3 us notch). The tightest case of the pattern is its 2 us notch after the 10 us
notch at 0.5 V peak and 30% depth in the cold corners, which gives a pulse of only 0.72 us at ss_cold.
The crossings outside the locked corners are in runs/crossings.md, and the check of the average's
preset against a long run is in runs/average_preset.md.

The Python model (regenslicer/model.py) takes its parameters from block runs that its command bench makes
at each corner, and its 3 us notch agrees with the transistors within the figures of model_agreement
above. Its long-record figures (bit error rate with the .noise estimate, acquisition time from carrier
on, and the coupling drift limit) are in the datasheet, labelled as model figures. Two planted circuit
faults are caught in the same run, each made in the schematic and in the layout script: the bleed built
from one reference unit (tests/faults/bleed_one_unit.patch) by pulse_width, and the start-up pfet's gate
on pbias (tests/faults/startup_gate_on_pbias.patch) by the startup bench, which reports that the
reference never settled.

offset_sigma, the project's budget for the falling trip's random offset, is 4.25 mV against 4 mV. Three
larger latches met it but made the comparator too slow for the pattern at the cold corners
(runs/offset_sigma/). The specification's random_offset row holds.

The open items, each with its reason, are in signoff/pending, which CI prints.

![rf, env, avg and dout of the pattern bench at tt](doc/pattern_tt.png)

The plot above is the pattern bench at tt, 0.5 V peak and 30% depth, from the same run, written by
`make datasheet`.

## Getting started

The project needs ngspice, Magic, netgen, KLayout, the sky130A kit under PDK_ROOT, and `signoff`, the
sign-off command of this machine. On a fresh clone, two commands do the main jobs, and each installs the
Python packages of requirements.txt first:

```
git clone <this repository> regenslicer && cd regenslicer
make pattern
bash .ci/run
```

`make pattern` installs the Python packages, builds the drawn blocks from their Magic scripts, runs the
8-bit pattern at tt, 0.5 V peak and 30% depth, prints the sent and the recovered bits, and writes
build/pattern_tt.png. It takes about two minutes.

`bash .ci/run` checks that the tools are on PATH and runs `make check`, which is the test command:
pytest on the product code, the drawn blocks built from their Magic scripts, then `signoff run` on every
configuration in signoff/. The last line of a sign-off is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `.ci/run` prints
at its end.

## Make targets

| Target | Runs |
|---|---|
| make pattern | the pattern bench at tt, 0.5 V peak and 30% depth, printing the sent and recovered bits and writing build/pattern_tt.png |
| make check | pytest, the layouts, then `signoff run` on every configuration in signoff/ |
| make layout | builds each drawn block from its script in layout/ into build/layout (the .mag and GDS are never committed) |
| make layout-png | the layout plots in doc/, such as doc/comparator_layout.png |
| make sim BENCH=ramp CORNER=ss_cold AT="vavg=0.4" | one bench at one corner, with any bench parameters |
| make cases | regenerates the synthetic records in tests/cases/ from tests/cases/make_cases.py |
| make long-average | 4 ms of unmodulated carrier at fs_cold with avg started 20 mV below its preset, which checks the preset of the pattern and notch benches (runs/average_preset.md); 30 to 40 minutes |
| make datasheet RUN=... RUN_NAME=... | the datasheet's tables (doc/characteristics.rst, doc/model_figures.rst), the README's results table and the plots in doc/ from one whole run's folder |
| make crossings | the shortest bench of each block at the six crossings outside the lock, in a scratch clone of the current commit, writing runs/crossings.md (JOBS=1 runs one simulation at a time) |

## Layout

Every block is drawn by its own Magic script in layout/, which sources the shared drawing procedures of
layout/draw.tcl, places the kit's device generators and paints its own wires. CI builds the cells into
build/layout with `make layout`, and each block has its own configuration in signoff/ that judges it alone:
DRC, LVS, extraction (capacitance only) and one row at the five corners, biased by its own bench. Every row
of signoff/regenslicer.toml simulates the five extracted blocks, and the wires between them are still the
estimated loads of circuit/regenslicer.spice, because the top level is not drawn yet.

| Block | Size (um) | LVS | Wiring (fF) | Own row, extracted |
|---|---|---|---|---|
| envelope_detector | 79.8 x 48.4 | 9 devices, 5 ports | 271 | envelope_ripple at 0.7 V peak and envelope_floor at 0.5 V peak |
| test_mux | 15.6 x 10.5 | 12 devices, 8 ports | 30 | mux_avg_leakage, the pad's leakage onto avg in normal mode |
| averaging_filter | 91.3 x 78.7 | 33 devices, 5 ports | 492 | average_dc |
| comparator | 66.4 x 44.6 | 59 devices, 6 ports | 396 | comparator_skew |
| beta_reference | 95.2 x 35.7 | 66 devices, 4 ports | 189 | reference_settle, the settling after a 10 us supply ramp |

The envelope detector's coupling capacitor is four equal MIM units with rf on their bottom plate, the
clamp has pump on its two inner diffusions, and the series diode's contacts cover only the middle of each
row so that pump and env share about 0.6 fF. The averaging filter's follower is one row with the input
unit at its centre and a dummy at each end, the mirror's twelve units share one centroid, and the two
pseudo-resistor wells lie apart, each on its own source. In the comparator the 1 : 5 input pair is a
common-centroid array of w = 8 um fingers, the latch units of both sides are interdigitated around one
centroid with dummies, and the folding sinks interleave foldl and foldr with the half-width unit at the
centre. The reference's five diode and forty ratioed units sit on one centroid, the mirror's pbias and
nbias units interdigitate, and the resistor ladder has a dummy segment at each side. The planted layout
faults (the comparator's latch dummies tied to left, and env routed under the envelope detector's rf
plate) are caught by the blocks' own rows.

![the comparator's layout](doc/comparator_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one hand-written subcircuit per block, and the top level regenslicer.spice |
| layout/ | the Magic script of each block, the shared drawing procedures (draw.tcl) and the plot script |
| benches/ | ngspice decks of every row, with the carrier, pad and output-load fragments |
| regenslicer/ | the pulse counter, the ramp-record procedure and the settling measure, run as the benches' post scripts; the behavioural model and its bench; the datasheet's generator; the crossing script |
| tests/ | pytest of the product code, with its synthetic records in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations (the macro's and one for each drawn block), the copy of the locked limits, and the open items |
| doc/ | the datasheet, the design review, the design notes and the plots |
| runs/ | wall times of the benches and of CI, the recorded attempts on the envelope level, the comparator's offset sigma and the lone short notch, the long run of the average and the crossings, with the commands that made them |
