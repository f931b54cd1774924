# Preset of the average

The pattern, notch and idle benches start the pumped node and env from a pre-run of unmodulated carrier (its last 54 cycles before 19.9 us). avg starts from the follower's own DC output for the pre-run's mean envelope instead of from the envelope itself, so the follower's DC error (avg against env_sel) reaches the pattern and pulse-width rows. A pre-run long enough for avg to settle, a few time constants of about 0.4 ms, would add over ten minutes to every run.

That output is an operating point of the whole deck at gmin 1e-15, with env held at the pre-run's level. The hold is vpreset in series with rpreset (benches/average_preset.spice). rpreset is set to 1 Ohm with `alter` for that operating point only, and every reset returns it to 1e15 Ohm, where it carries under 1e-16 A against the detector's bleed of about 40 nA. The reset before the transient also returns gmin and the solver to the deck's values. The operating point is solved with KLU, because with ngspice's default solver it failed to converge at this gmin at fs_cold and ss_cold, and the transient fallback then left avg 0.3 to 0.4 V above env.

A run fails, with an ngspice error and no preset printed, when the operating point left no plot of its own, when env is more than 0.01 mV from the level it is held at, when pbias is more than 5 mV from its pre-run mean (a reference stuck at zero current), or when avg is more than 50 mV from env. Each run prints env_preset_mv and avg_preset_mv.

## Check against a long run

The long_average bench (benches/long_average.sp) repeats the pattern bench's pre-run and preset at fs_cold, where the follower's error is largest, then starts avg 20 mV below the preset and runs 4 ms of unmodulated carrier at 0.5 V peak. gmin stays at 1e-15 and the solver at KLU during the transient, so that the carrier and the time are the only differences from the operating point. avg is averaged over windows of 271 carrier cycles that end at each time below. No row uses the bench. It is run by hand with `make long-average`, which runs

    signoff sim signoff/regenslicer.toml long_average --corner fs_cold --at amp=0.5 -j 1 --out build/long_average

The run below is of commit 0fb2520, whose circuits are those of the CI run in the README (the wide clamp, the stacked follower mirror, the drawn comparator), with the envelope detector and averaging filter on their schematics. It took 36 min 46 s of wall time on one core, with the machine shared with other simulations.

| Time (ms) | avg (mV) |
|---|---|
| 0 (start) | 124.29 |
| 0.5 | 139.25 |
| 1.0 | 143.19 |
| 1.5 | 144.28 |
| 2.0 | 144.60 |
| 2.5 | 144.70 |
| 3.0 | 144.72 |
| 3.5 | 144.73 |
| 4.0 | 144.74 |

| Figure | Value |
|---|---|
| env_preset_mv, pre-run mean | 141.20 |
| avg_preset_mv, operating point at gmin 1e-15 | 144.29 |
| avg_default_gmin_mv, operating point at the default gmin | 145.40 |
| env_settled_mv, mean at 4 ms | 141.72 |
| avg_settled_mv, mean at 4 ms | 144.74 |
| follower_error_mv, avg less env_sel at 4 ms | 3.02 |
| drift_last_ms_mv, avg at 4 ms less avg at 3 ms | 0.011 |
| preset_error_mv, avg_settled_mv less avg_preset_mv | 0.45 |
| rf_peak_mv | 500.57 |

The settled average lies 0.45 mV above the preset. env itself rose 0.52 mV between the pre-run and 4 ms, so the follower's error under the carrier is within 0.1 mV of its DC value, and the preset stands for the settled average to within half a millivolt, against the follower's 5 mV budget. The default gmin would have put avg 1.1 mV higher, which is why the operating point uses gmin 1e-15. Two earlier runs of the same check, on the first circuit's detector (commits 4ebc483 and 4ea58c7), gave preset errors of 0.02 and 0.03 mV.
