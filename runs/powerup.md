# Power-up with the carrier on the transistors and in the model

The power-up bench (benches/powerup.sp) starts the whole macro from its operating point with the carrier off. mod is 1 from the start, so the carrier source starts from zero at t = 0 and the tank rings up with its own time constant. A 3 us notch at 30% depth starts at 100 us and again every 100 us up to 1100 us, and the record ends at 1.2 ms. There is no pre-run and no initial condition. The five blocks are simulated from their extracted layouts (capacitance only) with the top level's estimated wire loads, the kit's flip-flop as the output load from its SPICE netlist, and the averaging filter's two well diodes as in the other benches. The deck writes mod and dout at every time step, and env and avg sampled every 1 us. `python3 -m regenslicer.powerup record` then finds the first notch from which every notch has exactly one dout pulse rising between its start and 2 us after its end, and no pulse rises outside those windows.

The model was run on the same stimulus by `python3 -m regenslicer.powerup model`, with the carrier, env, the pump node and avg starting at zero as in the model's acquisition_time. Its parameters are the parameters.json of the model bench at the same corner, coil level and depth. The same counting judges both records.

The runs are of commit 9dc7e1c with the bench's files added. The powerup stanza was in a copy of signoff/regenslicer.toml, written CONFIG below.

    signoff sim CONFIG powerup --corner tt --at amp=0.5 --at depth=0.3 -j 1 --out build/powerup_tt
    signoff sim CONFIG powerup --corner ss_cold --at amp=0.5 --at depth=0.3 -j 1 --out build/powerup_ss_cold
    signoff sim signoff/regenslicer.toml model --corner tt --at amp=0.5 --at depth=0.3 -j 1 --out build/model_tt
    signoff sim signoff/regenslicer.toml model --corner ss_cold --at amp=0.5 --at depth=0.3 -j 1 --out build/model_ss_cold
    python3 -m regenslicer.powerup model build/model_tt/spec/model/tt_amp_0.5_depth_0.3/parameters.json --amp 0.5 --depth 0.3
    python3 -m regenslicer.powerup model build/model_ss_cold/spec/model/ss_cold_amp_0.5_depth_0.3/parameters.json --amp 0.5 --depth 0.3

To resolve the recovery more finely, the transistor runs were repeated with every notch 50 us earlier (50 to 1050 us), from a copy of the deck run as a bench powerup_shifted of CONFIG with the same options and folders build/powerup_shifted_tt and build/powerup_shifted_ss_cold. The model was run on that grid from Python, with regenslicer.powerup.FIRST_NOTCH set to 50 us, and its record holds one more notch, at 1150 us. A copy of the deck that ends at 200 us was run first at tt to time the bench.

| Run | Corner | Wall time (s) |
|---|---|---|
| power-up bench ended at 200 us | tt | 121 |
| power-up bench | tt | 705 |
| power-up bench | ss_cold | 682 |
| power-up bench, notches 50 us earlier | tt | 695 |
| power-up bench, notches 50 us earlier | ss_cold | 678 |
| model bench | tt | 85 |
| model bench | ss_cold | 89 |
| model on the power-up stimulus, with acquisition_time | tt or ss_cold | 7 |
| make powerup, both corners, layout and model bench included | tt and ss_cold | 818 |

Each power-up run used one core, two ran side by side, and the machine also carried other simulations. make powerup was then run in a copy of the project with the powerup stanza in signoff/regenslicer.toml and the target in the Makefile, and it gave the same figures as the runs above.

| Corner | Notches | Transistors, first recovered notch (us) | Model, first recovered notch (us) | Model acquisition_us, own frame |
|---|---|---|---|---|
| tt | from 100 us | 500 | 500 | 448 |
| tt | from 50 us | 450 | 450 | |
| ss_cold | from 100 us | 500 | 500 | 528 |
| ss_cold | from 50 us | 550 | 550 | |

In every run the transistors and the model gave one pulse for each notch from the first recovered one on, no pulse before it, and no pulse outside a notch's window. Both therefore recover their first notch between 400 and 450 us at tt and between 450 and 500 us at ss_cold. The model's acquisition_us on its own repeated 1011 0011 frame, 448 us at tt, falls in the same interval, and at ss_cold its 528 us is at least 28 us later than the model's recovery with a notch every 100 us.

| Corner | Notches | Transistors, first three pulses (us) | Model, first three pulses (us) |
|---|---|---|---|
| tt | from 100 us | 1.26, 1.81, 2.09 | 1.45, 1.87, 2.10 |
| tt | from 50 us | 0.58, 1.59, 1.97 | 1.01, 1.70, 2.00 |
| ss_cold | from 100 us | 0.31, 1.29, 1.59 | 1.15, 1.49, 1.70 |
| ss_cold | from 50 us | 1.04, 1.45, 1.69 | 1.34, 1.61, 1.77 |

The first pulse after power-up is the one nearest its threshold, and the model's is the longer one in all four runs, so within the same 50 us the model is the earlier at both corners. By the third notch the two agree within 0.11 us.

| Corner | Time (us) | Transistors, avg (mV) | Transistors, env less avg (mV) | Model, avg (mV) | Model, env less avg (mV) |
|---|---|---|---|---|---|
| tt | 0 | 23.2 | -23.1 | 0 | 0 |
| tt | 199 | 149.5 | 126.3 | 134.9 | 144.5 |
| tt | 399 | 221.4 | 55.8 | 224.2 | 55.2 |
| tt | 499 | 239.2 | 38.1 | 242.4 | 37.0 |
| ss_cold | 0 | 21.8 | -21.8 | 0 | 0 |
| ss_cold | 199 | 81.8 | 75.0 | 85.2 | 70.6 |
| ss_cold | 399 | 115.5 | 42.3 | 121.4 | 34.4 |
| ss_cold | 499 | 125.7 | 32.2 | 130.1 | 25.7 |

These are from the notches at 100 us on. The transistors' env is the mean of its 1 us samples over the 3 us before each time, because a sample falls anywhere in the carrier ripple. The transistors' average starts 22 to 23 mV above zero, where the follower holds it with no carrier, while the model's starts at zero. At tt the model's average nevertheless catches up by 400 us, and env less avg then agrees within 1.1 mV. At ss_cold it passes the transistors' by 200 us and stays 4 to 9 mV nearer env up to the recovery.

The model's upward rate of the average causes that lead. The rates below are straight-line fits of avg over windows of 30 us between notches, and the model's is its law at the same env and avg. The averaging filter was also run alone with the multiplexer, comparator and reference, from decks made from the model bench's averager deck, with env stepped from 0 at 1 us to its idle level (277 mV at tt, 158 mV at ss_cold) and no carrier. Over the same windows it reproduced the power-up bench's rates within 0.012 mV/us, so neither the carrier nor the envelope detector explains the difference. avg and env less avg below are the power-up bench's.

| Corner | avg (mV) | env less avg (mV) | Power-up bench (mV/us) | Filter alone on the step (mV/us) | Model (mV/us) |
|---|---|---|---|---|---|
| tt | 37.5 | 238.5 | 0.634 | 0.631 | 0.690 |
| tt | 184.2 | 92.6 | 0.408 | 0.400 | 0.486 |
| tt | 228.0 | 48.8 | 0.202 | 0.190 | 0.215 |
| ss_cold | 29.7 | 126.8 | 0.361 | 0.362 | 0.492 |
| ss_cold | 64.7 | 92.9 | 0.293 | 0.290 | 0.404 |
| ss_cold | 97.0 | 60.7 | 0.190 | 0.185 | 0.249 |
| ss_cold | 119.1 | 38.5 | 0.114 | 0.108 | 0.132 |

The model's follower law holds its small-signal time constant and its rates on a 0.2 V step up and down from the idle level. At ss_cold the power-up's error stays below 140 mV and the average runs at 20 to 150 mV, well below that step, and there the law is 16 to 38% fast, against 6 to 19% at tt. In the filter alone, the rate at a given error also depends on how long the follower has been slewing. At tt and 48 mV of error it rose at 0.16 mV/us 100 us after a fresh 70 mV step, against 0.19 mV/us at 46 mV after 420 us of slewing from zero. A law of the error alone cannot hold both. Fitting its upward rate to the power-up step from 15 to 40 us instead moved the model's first recovered notch 100 us late at tt on the notches from 50 us and at ss_cold on those from 100 us, so no change to the model is proposed here.

Neither the datasheet (section Model) nor the model's docstrings give an error for acquisition_us. The model's stated agreement is model_agreement, at most 0.3 us on the pulse of a lone 3 us notch with the average preset, and acquisition_us itself is resolved to one 16 us bit. On this stimulus the model and the transistors recover at the same notch on both grids and at both corners, so they agree within 50 us, with the model the earlier. The model's acquisition_us should therefore be read as up to 50 us early, most likely at the slow corner, where its average rises faster than the transistors'.

## On the whole extracted macro

The transistor half of `make powerup` was run again on commit f5bb5e3, where every deck that instantiates regenslicer simulates the flat extraction of the whole drawn macro, with the coupling between the blocks' wires in place of the estimated loads:

    signoff sim signoff/regenslicer.toml powerup --corner tt,ss_cold --at amp=0.5 --at depth=0.3 -j 2 --out build/powerup

| Corner | Notches | Transistors, first recovered notch (us) | env at the end (mV) | avg at the end (mV) | Pulses outside a notch |
|---|---|---|---|---|---|
| tt | from 100 us | 500 | 276.7 | 271.0 | 0 |
| ss_cold | from 100 us | 500 | 157.5 | 151.1 | 0 |

Both corners recover their first notch at 500 us, as with the estimated loads, and give one pulse for each of the seven notches from there on. The model's half of that `make powerup` run did not run: the working tree had gained the load modulator's benches under it, and its tank run stopped on a subcircuit that the committed configuration does not list. It was not repeated. The model's acquisition_us from the CI run of f5bb5e3 is 448 us at tt and 528 us at ss_cold, the same as on 9dc7e1c, because the model takes its parameters from the block runs, which the top level does not change.
