# regenslicer

regenslicer is a nanopower ASK demodulator hard macro for a battery-free 13.56 MHz tag on SKY130. It
rectifies the coil voltage into an envelope, compares the envelope with its own running average less a
designed offset, and drives a data bit that is high while the carrier is notched. The threshold follows
the coupling, so an unmodulated carrier never crosses it, also after a supply ramp with the carrier
present. The macro draws about 1.2 uW from 1.8 V.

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
into about 3 pF, with a nanoamp tracking follower in parallel that sets its time constant. After the
supply comes up, the filter ties the average to the envelope until the follower's mirror has charged, so
that what the supply ramp couples onto the average cannot hold dout high. The comparator
has a pfet_01v8_lvt input pair whose average-side device is five times wider, which places the falling
trip point 74 to 80 mV below the average. The pair is folded: its drains sink into long nfet units held
near 0.15 V by cascodes, so it keeps slicing with the average forced down to 0.1 V, and a latch of equal
pfet_01v8_lvt units on the folded branch adds 19 to 38 mV of hysteresis. The low-threshold latch swings
about half as far as a standard one, so the comparator decides a lone 2 us notch at 0 C. A kick lifts the
sink bias as soon as the reference starts, so that the output stage does not float while the sinks
charge. A beta-multiplier reference on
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

## load_modulator

load_modulator is the companion macro that answers the reader. It shares rf, vdd and vss with
regenslicer and sits against regenslicer's west edge. While tx_en is high, its clock slicer recovers the
carrier as a 1.8 V clock, its logic divides the clock by 16 into the 847.5 kHz subcarrier and inverts the
subcarrier's phase for a 0 bit, and its load switch loads rf with a MIM capacitor on each high half of
the subcarrier. Each bit lasts 128 carrier periods (9.44 us). With tx_en low, the logic is held in reset,
the slicer draws no current and the switch is off, while the carrier drives the slicer's input below vss
and its input devices see more than the kit's rating for 1.8 V devices.

```
 rf --+--> clock_slicer --clk--> bpsk_modulator (logic) --mod--> load_switch --> rf
      |        ^ tx_en             ^ tx_en  ^ tx_data  |
      |                                                +--> bit_clock
      +--> regenslicer (receiver)
```

The clock slicer couples rf through a 0.21 pF MIM capacitor into a current-limited inverter biased at
mid-supply by a res_high_po divider of 2 MOhm a side, which tx_en switches. The load switch is a
0.98 pF MIM capacitor with rf on its bottom plate, switched at its top plate by an nfet_01v8 to vss, so no
junction sits on rf. The logic (logic/bpsk_modulator.sv) goes through the kit's stock OpenROAD flow at
sky130hd by flow/run.sh into 46 cells. load_modulator is simulated on its schematics beside the extracted
receiver and is not drawn yet.

| Pin | Direction | Function |
|---|---|---|
| rf | inout | coil node, shared with regenslicer |
| tx_en | input | transmit enable, 1.8 V logic; low holds the logic in reset and the clock slicer off |
| tx_data | input | bit to send, sampled at the start of each bit period; 1 is the reference phase |
| bit_clock | output | the carrier divided by 128 (105.9 kHz), low in reset, rising at the start of every bit; tx_data changes on its falling edge |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground and substrate |

## Results

The table below comes from the CI run of `.ci/run` on commit 6ad588b in a clean clone with an empty HOME, on
2026-12-25 (runs/ci.md). Every transistor row whose bench instantiates the macro is simulated on the flat
extraction of the whole drawn macro (capacitance only), with the coupling between the blocks' wires, and
is marked "whole macro extracted". The block benches (envelope, averager, follower and comparator) run
each block's own extraction with estimated loads on its ports, marked "blocks extracted alone". signoff
labels a status "on the schematic" where the bench also holds the kit's flip-flop as the output load,
which is simulated from its SPICE netlist.
model_agreement compares the Python model with the whole extracted macro, and model_ber is the model's alone. The
corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high resistance and capacitance), ff_hot (1.98 V,
70 C, low resistance and capacitance), fs_cold and fs_hot (the kit's fs section, slow nfet and fast pfet,
at 1.62 V, 0 and 70 C). Mismatch is 30 fixed-seed samples at tt. Where a row runs at several coil
levels, depths or forced averages, a cell gives the least and the greatest figure. The same table, with
the model's figures, is in the datasheet (doc/datasheet.rst).

<!-- results table: written by python3 -m regenslicer.datasheet -->
Written by python3 -m regenslicer.datasheet from the CI run of commit 6ad588b.

| Row | Limit | Unit | tt | ss_cold | ff_hot | fs_cold | fs_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | at most 0 |  | 0 |  |  |  |  | whole macro extracted | met on the schematic |
| pattern_weak | at most 0 |  | 0 | 0 | 0 | 0 | 0 | whole macro extracted | met on the schematic |
| pattern_strong | at most 0 |  | 0 | 0 | 0 | 0 | 0 | whole macro extracted | met on the schematic |
| pulse_width | 2 to 4 | us | 2.792 to 3.35 | 2.525 to 3.175 | 2.98 to 3.511 | 2.593 to 3.203 | 2.6 to 3.139 | whole macro extracted | met on the schematic |
| trip_fall | 40 to 100 | mV | 76.97 to 78.86 | 74.29 to 76.2 | 77.88 to 79.8 | 74.57 to 76.12 | 74.31 to 76.37 | whole macro extracted | met on the schematic |
| hysteresis | 15 to 45 | mV | 36.25 to 37.55 | 36.76 to 38.34 | 27.7 to 28.62 | 31.88 to 33.01 | 19.42 to 20.11 | whole macro extracted | met on the schematic |
| random_offset | at most 20 | mV | 0.023 to 8.483 |  |  |  |  | whole macro extracted | met on the schematic |
| quiescent_power | at most 2 | uW | 1.163 |  |  |  |  | whole macro extracted | met on the schematic |
| startup | at most 50 | us | 0.375 | 4.425 | 0.125 | 1.725 | 0.175 | whole macro extracted | met |
| model_agreement | at most 0.3 | us | 0.0023 to 0.0278 | 0.056 to 0.0951 | 0.0012 to 0.0603 | 0.0069 to 0.0774 | 0.002 to 0.0698 | model against whole macro extracted | met on the schematic |
| follower_margin | at least 60 | deg | 88.25 | 88.43 | 88.09 | 88.41 | 88.37 | blocks extracted alone | met |
| model_ber (stretch) | at most 0.001 |  | 0 | 0 | 0 | 0 | 0 | model | met on the schematic (stretch) |
| reference_current (stretch) | 60 to 160 | nA | 100.1 | 82.51 | 129.9 | 91.4 | 109 | whole macro extracted | met (stretch) |
| uplink_tt | at most 0 |  | 0 |  |  |  |  | receiver extracted, load modulator on schematics, logic in Icarus | met on the schematic |
| uplink | at most 0 |  | 0 | 0 | 0 | 0 | 0 | receiver extracted, load modulator on schematics, logic in Icarus | met on the schematic |
| clock_start | at most 2 | us | 0.1747 to 0.2486 | 0.1773 to 0.2532 | 0.1056 to 0.1767 | 0.177 to 0.2527 | 0.1778 to 0.2542 | receiver extracted, load modulator on schematics, logic in Icarus | met on the schematic |
| logic_bench | at most 0 |  | 0 |  |  |  |  | RTL in Icarus | met |
| logic_reset | at most 0 |  | 0 |  |  |  |  | RTL in Icarus | met |
| flow_slack | at least 0 | ns | 0.161 |  |  |  |  | routed logic | met |
| flow_violations | at most 0 |  | 0 |  |  |  |  | routed logic | met |
| carrier_weak | 490 to 510 | mV | 500.5 | 500.5 | 500.5 | 500.4 | 500.5 | whole macro extracted | met on the schematic |
| carrier_strong | 686 to 714 | mV | 700.7 | 700.8 | 700.7 | 700.6 | 700.7 | whole macro extracted | met on the schematic |
| short_notch | exactly 1 |  | 1 | 1 | 1 | 1 | 1 | whole macro extracted | met on the schematic |
| short_notch_width | 1 to 3 | us | 1.659 to 2.199 | 1.426 to 2.045 | 1.818 to 2.346 | 1.522 to 2.082 | 1.515 to 2.045 | whole macro extracted | met on the schematic |
| envelope_level | at least 450 | mV | 274.7 | 154.8 | 438.3 | 137 | 282.3 | blocks extracted alone | missed |
| envelope_floor | at least 130 | mV | 274.7 | 154.8 | 438.3 | 137 | 282.3 | blocks extracted alone | met |
| envelope_ripple | at most 25 | mV | 15.34 to 19.44 | 13.55 to 17.52 | 17.8 to 22.51 | 14.81 to 18.92 | 15.51 to 20.26 | blocks extracted alone | met |
| envelope_well | at most 1 | nA | 0 | 0 | 0 | 0 | 0 | blocks extracted alone | met |
| average_dc | at most 5 | mV | 1.282 | 1.15 | 2.801 | 3.034 | 1.705 | blocks extracted alone | met |
| average_settling | at most 10 | mV | 2.983 | 7.728 | 2.887 | 2.077 | 3.38 | blocks extracted alone | met |
| average_train | at most 10 | mV | 6.037 | 4.816 | 8.126 | 5.611 | 6.837 | blocks extracted alone | met |
| follower_offset | at most 2 | mV | 1.656 |  |  |  |  | blocks extracted alone | met |
| comparator_skew | at most 0.3 | us | 0.04391 to 0.04852 | 0.06122 to 0.07053 | 0.01982 to 0.02202 | 0.04063 to 0.04429 | 0.01155 to 0.0147 | blocks extracted alone | met on the schematic |
| comparator_headroom | at least 100 | mV | 404.1 to 428.7 | 506.7 to 528.9 | 271.3 to 301.4 | 310.9 to 334.2 | 176.4 to 205.8 | blocks extracted alone | met on the schematic |
| offset_sigma | at most 4 | mV | 4.638 |  |  |  |  | whole macro extracted | missed on the schematic |
| mod_index | at least 10 | % | 15.13 to 15.14 | 16.98 to 17 | 13.37 | 15.12 to 15.13 | 15.11 to 15.12 | receiver extracted, load switch and slicer on schematics | met on the schematic |
| rf_index | at most 2 | % | 0.2051 to 0.2053 | 0.2608 to 0.2613 | 0.1628 to 0.1629 | 0.211 to 0.2116 | 0.2225 to 0.2227 | receiver extracted, load switch and slicer on schematics | met on the schematic |
| after_answer | at most 0 |  | 0 | 0 | 0 | 0 | 0 | receiver extracted, load modulator on schematics, logic in Icarus | met on the schematic |
| clock_duty | 35 to 65 | % | 53.84 to 55.47 | 54.42 to 55.58 | 54.36 to 56.31 | 47.38 to 48.31 | 46.55 to 47.67 | receiver extracted, load modulator on schematics, logic in Icarus | met on the schematic |
| rf_input_capacitance (stretch) | at most 2000 | fF | 161.2 to 167.4 | 169.7 to 176.9 | 152.1 to 156.9 | 174.8 to 182.4 | 173.1 to 180.4 | whole macro extracted | met on the schematic (stretch) |
| rf_parallel_resistance (stretch) | at least 0.075 | MOhm | 3.489 to 4.501 | 4.45 to 5.666 | 2.147 to 2.4 | 4.083 to 5.187 | 3.2 to 4.101 | whole macro extracted | met on the schematic (stretch) |
<!-- end of results table -->

The rows down to flow_violations are the locked rows (follower_margin is the stability row, and the rows
from uplink_tt on belong to the load modulator), and the rest are the project's
own rows from the design reviews. rf_input_capacitance and rf_parallel_resistance are the rf pin's
loading at 13.56 MHz, which the coil's tank is tuned for (the datasheet's RF input section). The
comparator switches in 0.59 to 1.16 us at 20 mV of overdrive (ff_hot to ss_cold), with both edges within
0.071 us of each other. Each block also signs off alone in its own configuration (see Layout below), and
the planted layout faults are caught there.

The 3 us notch gives 2.53 to 3.51 us, inside the specification's 2 to 4 us and the plan's 2.4 to 3.6 us.
A lone 2 us notch, the shortest that the specification allows, with no longer notch before it, gives
exactly one pulse of 1.43 to 2.35 us at 0.5, 0.6 and 0.7 V peak, 30% and 100% depth and every corner
(rows short_notch and short_notch_width, and the table of the datasheet's Short notch section). The
tightest case is ss_cold at 0.5 V peak and 30% depth, where the envelope idles at 156 mV and falls at the
bleed's slowest rate. In the pattern, the 2 us notch that follows the 10 us notch now gives 1.69 to
1.88 us at 0.5 V peak and 30% depth (0.72 us at ss_cold before the comparator's latch was rebuilt).
Under mismatch the lone 2 us, 30% notch at ss_cold and 0.5 V peak is missed by 1 of 30 fixed-seed
samples (row short_notch_mismatch, open in signoff/pending with three attempts in
runs/short_notch_mismatch/). The crossings outside the locked corners are in runs/crossings.md, and the
check of the average's preset against a long run is in runs/average_preset.md.

After a 10 us supply ramp with the carrier present from the start, dout stays low from the ramp's end at
every corner and at 0.5 and 0.7 V peak, and a 3 us notch at 1.1 ms gives one pulse of 2.61 to 3.26 us
(row ramp_stray, whole macro extracted). Until the follower's mirror has charged, 0.18 to 0.43 ms after
the ramp in the trial runs, the averaging filter holds the average at the envelope, so a notch in that
time gives no pulse. Ramps of 100 us and 1 ms at tt gave no stray time either (runs/supply_ramp.md).

The Python model (regenslicer/model.py) takes its parameters from block runs that its command bench makes
at each corner, and its 3 us notch agrees with the transistors within the figures of model_agreement
above. Its long-record figures (bit error rate with the .noise estimate, acquisition time from carrier
on, and the coupling drift limit) are in the datasheet, labelled as model figures. Two planted circuit
faults are caught in the same run, each made in the schematic and in the layout script: the bleed built
from one reference unit (tests/faults/bleed_one_unit.patch) by pulse_width, and the start-up pfet's gate
on pbias (tests/faults/startup_gate_on_pbias.patch) by the startup bench, which reports that the
reference never settled.

offset_sigma, the project's budget for the falling trip's random offset, is 4.64 mV against 4 mV on the
whole macro (5.22 mV with the blocks extracted alone). The low-threshold latch that the short notch needs
raised it from 4.25 mV, and larger standard-threshold latches met it but made the comparator too slow for
the pattern at the cold corners (runs/offset_sigma/). The specification's random_offset row holds, with a
largest sample of 8.5 mV against 20 mV.

The load modulator answers with no bit error at every corner and both coil levels, decoded from the
carrier source's current beside the whole extracted receiver (uplink_tt and uplink), and the reader's 3
us notch 20 us after tx_en falls gives exactly one pulse and no other (after_answer). Its clock starts
0.11 to 0.25 us after tx_en (clock_start) with a duty cycle of 46.6 to 56.3% (clock_duty), and dout stays
low through every answer. The logic runs in Icarus through d_cosim in the uplink bench, because its
routed netlist on the kit's SPICE cells costs 17 to 23 s a simulated microsecond (runs/uplink.md). Its
Icarus bench against the model's reference sequence and its reset test find no failure and no unknown
output (logic_bench, logic_reset), and the routed logic has 0.161 ns of worst slack (hold, fast corner,
5% derate) and no routing or antenna violation (flow_slack, flow_violations). The planted logic fault,
the phase register loaded one carrier period after the count wraps
(tests/faults/phase_loaded_at_zero.patch), is caught by logic_bench. The source-current index is 13.4 to
17.0% against the 10% floor and rf's amplitude index 0.16 to 0.26% (mod_index, rf_index), within 0.13
percentage points of the model's figures from the tank's equations (0.02 for rf's index). Open items of
the load modulator are in signoff/pending: the transmit power row, which needs the logic on transistors,
the receiver's own rows with load_modulator idle beside it, and its layout. The uplink at the six
crossings outside the lock decodes with no error (runs/crossings_uplink.md).

The open items, each with its reason, are in signoff/pending, which CI prints.

![rf, env, avg and dout of the pattern bench at tt](doc/pattern_tt.png)

The plot above is the pattern bench at tt, 0.5 V peak and 30% depth, from the same run, written by
`make datasheet`.

## Getting started

The project needs ngspice (with its XSPICE code models and Icarus shim for d_cosim), Magic, netgen,
KLayout, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD flow at FLOW_HOME, the sky130A kit under
PDK_ROOT, and `signoff`, the sign-off command of this machine. On a fresh clone, two commands do the main jobs, and each installs the
Python packages of requirements.txt first:

```
git clone <this repository> regenslicer && cd regenslicer
make pattern
bash .ci/run
```

`make pattern` installs the Python packages, builds the drawn blocks from their Magic scripts, runs the
8-bit pattern at tt, 0.5 V peak and 30% depth, prints the sent and the recovered bits, and writes
build/pattern_tt.png. It took 2 min 40 s on a fresh clone with an empty HOME.

`bash .ci/run` installs the Python packages, checks that the tools are on PATH and runs `make check`,
which is the test command: pytest on the product code, the drawn blocks built from their Magic scripts,
the load modulator's logic through the OpenROAD flow, then `signoff run` on every configuration in signoff/, each run whatever another one gives. It took
1969 to 2628 s on 8 cores with nothing else running (commits 6ad588b to 9de00bb), over the 30 minutes
that CI aims at (runs/ci.md). The last line of a sign-off is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `.ci/run` prints
at its end.

## Make targets

| Target | Runs |
|---|---|
| make pattern | installs the Python packages of requirements.txt, then the pattern bench at tt, 0.5 V peak and 30% depth, printing the sent and recovered bits and writing build/pattern_tt.png |
| make check | pytest, the layouts, the logic's flow, then `signoff run` on every configuration in signoff/, each whatever another gives; it fails at the end if any failed |
| make layout | builds each drawn block from its script in layout/ into build/layout (the .mag and GDS are never committed) |
| make flow | the load modulator's logic through the kit's stock OpenROAD flow at sky130hd into build/flow (flow/run.sh), with its routed netlist typed out on the kit's SPICE cells and compiled for Icarus through d_cosim; about 90 s |
| make layout-png | the layout plots in doc/, such as doc/comparator_layout.png |
| make sim BENCH=ramp CORNER=ss_cold AT="vavg=0.4" | one bench at one corner, with any bench parameters; the uplink bench needs make flow first |
| make cases | regenerates the synthetic records in tests/cases/ from tests/cases/make_cases.py |
| make long-average | 4 ms of unmodulated carrier at fs_cold with avg started 20 mV below its preset, which checks the preset of the pattern and notch benches (runs/average_preset.md); 30 to 40 minutes |
| make datasheet RUN=... RUN_NAME=... | the datasheet's tables (doc/characteristics.rst, doc/model_figures.rst, doc/short_notch.rst), the README's results table and the plots in doc/ from one whole run's folder |
| make crossings | the shortest bench of each block, and the pattern and the 3 us notch on the whole macro, at the six crossings outside the lock, in a scratch clone of the current commit, writing runs/crossings.md (JOBS=1 runs one simulation at a time) |

## Layout

Every block is drawn by its own Magic script in layout/, which sources the shared drawing procedures of
layout/draw.tcl, places the kit's device generators and paints its own wires. CI builds the cells into
build/layout with `make layout`, and each block has its own configuration in signoff/ that judges it alone:
DRC, LVS, extraction (capacitance only) and one row at the five corners, biased by its own bench.

The top level, layout/regenslicer.tcl, places the five cells in two rows and wires them with straight
paths of its own. The macro is 183.7 by 139.7 um (25,665 um2 against the specification's 0.026 mm2).
The envelope detector sits at the west end of the north row, so its coupling plate is the rf pin on the
west edge, and the reference sits east of it. The test multiplexer, the averaging filter and the
comparator form the south row. env, env_sel, avg and pbias run in a channel between the rows on metal 3,
with a vss line under the coupling plate and pbias on the lowest track, more than 10 um from rf. dout
leaves the comparator's south side for the east edge, away from every bias and signal net, and test, tin
and tavg run straight down to the south edge, which carries the vss strap. signoff/top_level.toml judges
the whole macro: DRC, LVS (181 devices, 7 ports), extraction, its area, and the carrier's ripple on pbias
and nbias at 0.7 V peak at the five corners. Every deck of signoff/regenslicer.toml that instantiates
regenslicer simulates the flat extraction of the whole macro, with the coupling between the blocks'
wires.

| Pin | Edge | Layer | Position (um) |
|---|---|---|---|
| rf | west | metal 3 | the coupling plate's edge, y = 91.3 to 139.7 |
| dout | east | metal 2 | y = 20.0 |
| test | south | metal 3 | x = 13.6 |
| tin | south | metal 3 | x = 10.72 |
| tavg | south | metal 3 | x = 2.08 |
| vdd | west | metal 2 | y = 80.9 |
| vss | south | metal 4 | strap across the whole width, y = 0 to 1.2 |

![the macro's layout](doc/regenslicer_layout.png)

| Block | Size (um) | LVS | Wiring (fF) | Own row, extracted |
|---|---|---|---|---|
| envelope_detector | 79.8 x 48.4 | 9 devices, 5 ports | 271 | envelope_ripple at 0.7 V peak and envelope_floor at 0.5 V peak |
| test_mux | 15.6 x 10.5 | 12 devices, 8 ports | 30 | mux_avg_leakage, the pad's leakage onto avg in normal mode |
| averaging_filter | 91.3 x 78.7 | 33 devices, 5 ports | 492 | average_dc |
| comparator | 72.8 x 52.6 | 61 devices, 6 ports | 447 | comparator_skew |
| beta_reference | 95.2 x 35.7 | 66 devices, 4 ports | 189 | reference_settle, the settling after a 10 us supply ramp |

The envelope detector's coupling capacitor is four equal MIM units with rf on their bottom plate, the
clamp has pump on its two inner diffusions, and the series diode's contacts cover only the middle of each
row so that pump and env share about 0.6 fF. The averaging filter's follower is one row with the input
unit at its centre and a dummy at each end, the mirror's twelve units share one centroid, and the two
pseudo-resistor wells lie apart, each on its own source. In the comparator the 1 : 5 input pair is a
common-centroid array of w = 8 um fingers, the cross-coupled units of both sides share one centroid and
the diode units of both sides another, in three rows with dummies, and the folding sinks interleave
foldr's ten units around foldl's nine. The reference's five diode and forty ratioed units sit on one centroid, the mirror's pbias and
nbias units interdigitate, and the resistor ladder has a dummy segment at each side. The planted layout
faults (the comparator's latch dummies tied to left, and env routed under the envelope detector's rf
plate) are caught by the blocks' own rows, and a pbias spur drawn along the coupling plate in place of the
top level's shield (tests/faults/pbias_beside_rf.patch) by the top level's pbias_ripple row.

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
