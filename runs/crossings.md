# Crossings

The locked corners (tt, ss_cold, ff_hot, fs_cold and fs_hot) leave out some combinations of process, supply, temperature and passives that the specification's ranges allow. Each block's shortest bench was run once at each of them. The runs below are of commit `4b6757f`, made by `make crossings`, which clones that commit into a temporary folder, adds the crossings to the clone's copy of signoff/regenslicer.limits.toml and runs every command there with at most two simulations at once. The changed limits file is never committed.

The netlists, as signoff sim reported them: Configured netlists; Schematic of sky130_fd_sc_hd__dfxtp_1. A cell that these lists leave out and that has a layout in the configuration (envelope_detector, averaging_filter, comparator, beta_reference, test_mux) was simulated from its extracted netlist.

The ramp bench reaches the comparator through the test multiplexer (tin to env_sel, tavg to avg), so its trip levels in volts stand for the multiplexer. A figure that a bench could not produce reads FAILED, with the reason.

| Crossing | Process | Transistors | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|---|
| ff_1v62_70c | ff | fast nfet, fast pfet | 1.62 | 70 | typ |
| sf_1v62_0c | sf | fast nfet, slow pfet | 1.62 | 0 | typ |
| sf_1v62_70c | sf | fast nfet, slow pfet | 1.62 | 70 | typ |
| ff_1v98_0c | ff | fast nfet, fast pfet | 1.98 | 0 | typ |
| ss_1v62_0c_rc_low | ss | slow nfet, slow pfet | 1.62 | 0 | low |
| ff_1v98_70c_rc_high | ff | fast nfet, fast pfet | 1.98 | 70 | high |

| Block | Bench | Crossing | Conditions | Figure | Value | Rows on the figure | Run (s) | Command |
|---|---|---|---|---|---|---|---|---|
| envelope detector | envelope | ff_1v62_70c | amp=0.5 | env_mv | 454.68 | envelope_level: met (at least 450); envelope_floor: met (at least 130) | 14 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.5 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v62_70c | amp=0.5 | ripple_mv | 15.829 | envelope_ripple: met (at most 25) | 14 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.5 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v62_70c | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 14 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.5 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v62_70c | amp=0.5 | fall_v_per_us | 0.11262 | none | 14 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.5 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v62_70c | amp=0.5 | recovery_mv | 6.6631 | none | 14 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.5 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v62_70c | amp=0.5 | rf_peak_mv | 500.49 | none | 14 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.5 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | env_mv | 794.94 | none | 14 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | ripple_mv | 19.811 | envelope_ripple: met (at most 25) | 14 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 14 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | fall_v_per_us | 0.11615 | none | 14 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | recovery_mv | 7.2539 | none | 14 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | rf_peak_mv | 700.15 | none | 14 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | env_mv | 303.2 | envelope_level: missed (at least 450); envelope_floor: met (at least 130) | 15 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | ripple_mv | 14.555 | envelope_ripple: met (at most 25) | 15 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 15 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | fall_v_per_us | 0.089512 | none | 15 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | recovery_mv | 5.0484 | none | 15 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | rf_peak_mv | 500.54 | none | 15 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | env_mv | 647.87 | none | 17 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | ripple_mv | 19.32 | envelope_ripple: met (at most 25) | 17 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 17 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | fall_v_per_us | 0.1056 | none | 17 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | recovery_mv | 5.8245 | none | 17 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | rf_peak_mv | 700.75 | none | 17 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | env_mv | 444.58 | envelope_level: missed (at least 450); envelope_floor: met (at least 130) | 24 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | ripple_mv | 15.497 | envelope_ripple: met (at most 25) | 24 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 24 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | fall_v_per_us | 0.11698 | none | 24 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | recovery_mv | 6.5462 | none | 24 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | rf_peak_mv | 500.5 | none | 24 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | env_mv | 786.74 | none | 26 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | ripple_mv | 19.283 | envelope_ripple: met (at most 25) | 26 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 26 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | fall_v_per_us | 0.12014 | none | 26 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | recovery_mv | 7.6463 | none | 26 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | rf_peak_mv | 700.75 | none | 26 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | env_mv | 312.47 | envelope_level: missed (at least 450); envelope_floor: met (at least 130) | 28 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | ripple_mv | 16.067 | envelope_ripple: met (at most 25) | 28 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 28 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | fall_v_per_us | 0.093179 | none | 28 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | recovery_mv | 4.927 | none | 28 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | rf_peak_mv | 500.52 | none | 28 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | env_mv | 660.73 | none | 24 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | ripple_mv | 20.407 | envelope_ripple: met (at most 25) | 24 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 24 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | fall_v_per_us | 0.096649 | none | 24 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | recovery_mv | 5.9272 | none | 24 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | rf_peak_mv | 700.75 | none | 24 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | env_mv | 132.33 | envelope_level: missed (at least 450); envelope_floor: met (at least 130) | 28 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | ripple_mv | 15.613 | envelope_ripple: met (at most 25) | 28 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 28 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | fall_v_per_us | 0.11014 | none | 28 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | recovery_mv | 4.1875 | none | 28 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | rf_peak_mv | 500.48 | none | 28 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | env_mv | 464.48 | none | 24 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | ripple_mv | 20.704 | envelope_ripple: met (at most 25) | 24 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 24 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | fall_v_per_us | 0.12415 | none | 24 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | recovery_mv | 5.9354 | none | 24 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | rf_peak_mv | 700.43 | none | 24 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | env_mv | 461.49 | envelope_level: met (at least 450); envelope_floor: met (at least 130) | 25 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | ripple_mv | 14.956 | envelope_ripple: met (at most 25) | 25 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 25 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | fall_v_per_us | 0.10051 | none | 25 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | recovery_mv | 6.2531 | none | 25 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | rf_peak_mv | 500.49 | none | 25 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | env_mv | 802.63 | none | 24 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | ripple_mv | 19.019 | envelope_ripple: met (at most 25) | 24 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 24 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | fall_v_per_us | 0.10282 | none | 24 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | recovery_mv | 7.0118 | none | 24 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | rf_peak_mv | 700.09 | none | 24 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| averaging filter | averager | ff_1v62_70c | bench's own | dc_offset_mv | 2.2753 | average_dc: met (at most 5) | 10 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/averager` |
| averaging filter | averager | ff_1v62_70c | bench's own | settle_error_mv | 4.2534 | average_settling: met (at most 10) | 10 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/averager` |
| averaging filter | averager | ff_1v62_70c | bench's own | train_shift_mv | 6.6698 | average_train: met (at most 10) | 10 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/averager` |
| averaging filter | averager | sf_1v62_0c | bench's own | dc_offset_mv | 1.1643 | average_dc: met (at most 5) | 15 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/averager` |
| averaging filter | averager | sf_1v62_0c | bench's own | settle_error_mv | 3.8379 | average_settling: met (at most 10) | 15 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/averager` |
| averaging filter | averager | sf_1v62_0c | bench's own | train_shift_mv | 5.4728 | average_train: met (at most 10) | 15 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/averager` |
| averaging filter | averager | sf_1v62_70c | bench's own | dc_offset_mv | 2.805 | average_dc: met (at most 5) | 22 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/averager` |
| averaging filter | averager | sf_1v62_70c | bench's own | settle_error_mv | 4.6477 | average_settling: met (at most 10) | 22 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/averager` |
| averaging filter | averager | sf_1v62_70c | bench's own | train_shift_mv | 6.6126 | average_train: met (at most 10) | 22 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/averager` |
| averaging filter | averager | ff_1v98_0c | bench's own | dc_offset_mv | 1.4353 | average_dc: met (at most 5) | 17 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/averager` |
| averaging filter | averager | ff_1v98_0c | bench's own | settle_error_mv | 2.8631 | average_settling: met (at most 10) | 17 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/averager` |
| averaging filter | averager | ff_1v98_0c | bench's own | train_shift_mv | 5.6531 | average_train: met (at most 10) | 17 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/averager` |
| averaging filter | averager | ss_1v62_0c_rc_low | bench's own | dc_offset_mv | 1.7535 | average_dc: met (at most 5) | 21 | `signoff sim signoff/regenslicer.toml averager --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/averager` |
| averaging filter | averager | ss_1v62_0c_rc_low | bench's own | settle_error_mv | 0.5958 | average_settling: met (at most 10) | 21 | `signoff sim signoff/regenslicer.toml averager --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/averager` |
| averaging filter | averager | ss_1v62_0c_rc_low | bench's own | train_shift_mv | 6.5374 | average_train: met (at most 10) | 21 | `signoff sim signoff/regenslicer.toml averager --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/averager` |
| averaging filter | averager | ff_1v98_70c_rc_high | bench's own | dc_offset_mv | 3.3672 | average_dc: met (at most 5) | 17 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/averager` |
| averaging filter | averager | ff_1v98_70c_rc_high | bench's own | settle_error_mv | 7.2897 | average_settling: met (at most 10) | 17 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/averager` |
| averaging filter | averager | ff_1v98_70c_rc_high | bench's own | train_shift_mv | 5.9242 | average_train: met (at most 10) | 17 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/averager` |
| comparator | ramp | ff_1v62_70c | vavg=0.1 | trip_fall_mv | 84.464 | trip_fall: met (at least 40, at most 100) | 7 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.1` |
| comparator | ramp | ff_1v62_70c | vavg=0.1 | hyst_mv | 38.377 | hysteresis: met (at least 15, at most 45) | 7 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.1` |
| comparator | ramp | ff_1v62_70c | vavg=0.9 | trip_fall_mv | 87.032 | trip_fall: met (at least 40, at most 100) | 7 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.9` |
| comparator | ramp | ff_1v62_70c | vavg=0.9 | hyst_mv | 39.77 | hysteresis: met (at least 15, at most 45) | 7 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.9` |
| comparator | comparator | ff_1v62_70c | vavg=0.4 | delay_fall_us | 1.4428 | none | 7 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/ff_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v62_70c | vavg=0.4 | delay_rise_us | 1.4815 | none | 7 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/ff_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v62_70c | vavg=0.4 | delay_skew_us | 0.03875 | comparator_skew: met (at most 0.3) | 7 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/ff_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v62_70c | vavg=0.4 | inp_headroom_mv | 202.41 | comparator_headroom: met (at least 100) | 7 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/ff_1v62_70c/comparator_vavg_0.4` |
| comparator | ramp | sf_1v62_0c | vavg=0.1 | trip_fall_mv | 74.449 | trip_fall: met (at least 40, at most 100) | 14 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.1` |
| comparator | ramp | sf_1v62_0c | vavg=0.1 | hyst_mv | 36.27 | hysteresis: met (at least 15, at most 45) | 14 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.1` |
| comparator | ramp | sf_1v62_0c | vavg=0.9 | trip_fall_mv | 76.376 | trip_fall: met (at least 40, at most 100) | 13 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.9` |
| comparator | ramp | sf_1v62_0c | vavg=0.9 | hyst_mv | 37.74 | hysteresis: met (at least 15, at most 45) | 13 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.9` |
| comparator | comparator | sf_1v62_0c | vavg=0.4 | delay_fall_us | 1.717 | none | 11 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_0c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_0c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_0c | vavg=0.4 | delay_rise_us | 1.7534 | none | 11 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_0c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_0c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_0c | vavg=0.4 | delay_skew_us | 0.03636 | comparator_skew: met (at most 0.3) | 11 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_0c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_0c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_0c | vavg=0.4 | inp_headroom_mv | 534.11 | comparator_headroom: met (at least 100) | 11 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_0c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_0c/comparator_vavg_0.4` |
| comparator | ramp | sf_1v62_70c | vavg=0.1 | trip_fall_mv | 82.976 | trip_fall: met (at least 40, at most 100) | 17 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.1` |
| comparator | ramp | sf_1v62_70c | vavg=0.1 | hyst_mv | 38.036 | hysteresis: met (at least 15, at most 45) | 17 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.1` |
| comparator | ramp | sf_1v62_70c | vavg=0.9 | trip_fall_mv | 86.014 | trip_fall: met (at least 40, at most 100) | 16 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.9` |
| comparator | ramp | sf_1v62_70c | vavg=0.9 | hyst_mv | 39.738 | hysteresis: met (at least 15, at most 45) | 16 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.9` |
| comparator | comparator | sf_1v62_70c | vavg=0.4 | delay_fall_us | 1.4963 | none | 11 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_70c | vavg=0.4 | delay_rise_us | 1.5258 | none | 11 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_70c | vavg=0.4 | delay_skew_us | 0.02948 | comparator_skew: met (at most 0.3) | 11 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_70c | vavg=0.4 | inp_headroom_mv | 396.66 | comparator_headroom: met (at least 100) | 11 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_70c/comparator_vavg_0.4` |
| comparator | ramp | ff_1v98_0c | vavg=0.1 | trip_fall_mv | 76.234 | trip_fall: met (at least 40, at most 100) | 14 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.1` |
| comparator | ramp | ff_1v98_0c | vavg=0.1 | hyst_mv | 36.518 | hysteresis: met (at least 15, at most 45) | 14 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.1` |
| comparator | ramp | ff_1v98_0c | vavg=0.9 | trip_fall_mv | 77.501 | trip_fall: met (at least 40, at most 100) | 15 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.9` |
| comparator | ramp | ff_1v98_0c | vavg=0.9 | hyst_mv | 37.425 | hysteresis: met (at least 15, at most 45) | 15 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.9` |
| comparator | comparator | ff_1v98_0c | vavg=0.4 | delay_fall_us | 1.6382 | none | 9 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_0c --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_0c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_0c | vavg=0.4 | delay_rise_us | 1.709 | none | 9 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_0c --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_0c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_0c | vavg=0.4 | delay_skew_us | 0.07086 | comparator_skew: met (at most 0.3) | 9 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_0c --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_0c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_0c | vavg=0.4 | inp_headroom_mv | 383.71 | comparator_headroom: met (at least 100) | 9 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_0c --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_0c/comparator_vavg_0.4` |
| comparator | ramp | ss_1v62_0c_rc_low | vavg=0.1 | trip_fall_mv | 76.484 | trip_fall: met (at least 40, at most 100) | 15 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.1 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.1` |
| comparator | ramp | ss_1v62_0c_rc_low | vavg=0.1 | hyst_mv | 33.806 | hysteresis: met (at least 15, at most 45) | 15 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.1 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.1` |
| comparator | ramp | ss_1v62_0c_rc_low | vavg=0.9 | trip_fall_mv | 78.404 | trip_fall: met (at least 40, at most 100) | 13 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.9 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.9` |
| comparator | ramp | ss_1v62_0c_rc_low | vavg=0.9 | hyst_mv | 35.113 | hysteresis: met (at least 15, at most 45) | 13 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.9 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.9` |
| comparator | comparator | ss_1v62_0c_rc_low | vavg=0.4 | delay_fall_us | 1.4637 | none | 9 | `signoff sim signoff/regenslicer.toml comparator --corner ss_1v62_0c_rc_low --at vavg=0.4 -j 1 --out build/crossings/ss_1v62_0c_rc_low/comparator_vavg_0.4` |
| comparator | comparator | ss_1v62_0c_rc_low | vavg=0.4 | delay_rise_us | 1.4879 | none | 9 | `signoff sim signoff/regenslicer.toml comparator --corner ss_1v62_0c_rc_low --at vavg=0.4 -j 1 --out build/crossings/ss_1v62_0c_rc_low/comparator_vavg_0.4` |
| comparator | comparator | ss_1v62_0c_rc_low | vavg=0.4 | delay_skew_us | 0.02424 | comparator_skew: met (at most 0.3) | 9 | `signoff sim signoff/regenslicer.toml comparator --corner ss_1v62_0c_rc_low --at vavg=0.4 -j 1 --out build/crossings/ss_1v62_0c_rc_low/comparator_vavg_0.4` |
| comparator | comparator | ss_1v62_0c_rc_low | vavg=0.4 | inp_headroom_mv | 495 | comparator_headroom: met (at least 100) | 9 | `signoff sim signoff/regenslicer.toml comparator --corner ss_1v62_0c_rc_low --at vavg=0.4 -j 1 --out build/crossings/ss_1v62_0c_rc_low/comparator_vavg_0.4` |
| comparator | ramp | ff_1v98_70c_rc_high | vavg=0.1 | trip_fall_mv | 83.128 | trip_fall: met (at least 40, at most 100) | 13 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.1` |
| comparator | ramp | ff_1v98_70c_rc_high | vavg=0.1 | hyst_mv | 38.442 | hysteresis: met (at least 15, at most 45) | 13 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.1` |
| comparator | ramp | ff_1v98_70c_rc_high | vavg=0.9 | trip_fall_mv | 85.147 | trip_fall: met (at least 40, at most 100) | 14 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.9` |
| comparator | ramp | ff_1v98_70c_rc_high | vavg=0.9 | hyst_mv | 39.554 | hysteresis: met (at least 15, at most 45) | 14 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.9` |
| comparator | comparator | ff_1v98_70c_rc_high | vavg=0.4 | delay_fall_us | 1.5337 | none | 10 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_70c_rc_high --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_70c_rc_high/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_70c_rc_high | vavg=0.4 | delay_rise_us | 1.5972 | none | 10 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_70c_rc_high --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_70c_rc_high/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_70c_rc_high | vavg=0.4 | delay_skew_us | 0.06348 | comparator_skew: met (at most 0.3) | 10 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_70c_rc_high --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_70c_rc_high/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_70c_rc_high | vavg=0.4 | inp_headroom_mv | 245.43 | comparator_headroom: met (at least 100) | 10 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_70c_rc_high --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_70c_rc_high/comparator_vavg_0.4` |
| beta reference | startup | ff_1v62_70c | bench's own | settle_us | 0.175 | startup: met (at most 50) | 9 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/startup` |
| beta reference | startup | ff_1v62_70c | bench's own | iref_na | 105.39 | reference_current: met (at least 60, at most 160) | 9 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/startup` |
| beta reference | startup | sf_1v62_0c | bench's own | settle_us | 14.925 | startup: met (at most 50) | 16 | `signoff sim signoff/regenslicer.toml startup --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/startup` |
| beta reference | startup | sf_1v62_0c | bench's own | iref_na | 91.23 | reference_current: met (at least 60, at most 160) | 16 | `signoff sim signoff/regenslicer.toml startup --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/startup` |
| beta reference | startup | sf_1v62_70c | bench's own | settle_us | 2.275 | startup: met (at most 50) | 16 | `signoff sim signoff/regenslicer.toml startup --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/startup` |
| beta reference | startup | sf_1v62_70c | bench's own | iref_na | 108.78 | reference_current: met (at least 60, at most 160) | 16 | `signoff sim signoff/regenslicer.toml startup --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/startup` |
| beta reference | startup | ff_1v98_0c | bench's own | settle_us | 0.525 | startup: met (at most 50) | 16 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/startup` |
| beta reference | startup | ff_1v98_0c | bench's own | iref_na | 91.877 | reference_current: met (at least 60, at most 160) | 16 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/startup` |
| beta reference | startup | ss_1v62_0c_rc_low | bench's own | settle_us | 13.475 | startup: met (at most 50) | 14 | `signoff sim signoff/regenslicer.toml startup --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/startup` |
| beta reference | startup | ss_1v62_0c_rc_low | bench's own | iref_na | 111.58 | reference_current: met (at least 60, at most 160) | 14 | `signoff sim signoff/regenslicer.toml startup --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/startup` |
| beta reference | startup | ff_1v98_70c_rc_high | bench's own | settle_us | 0.275 | startup: met (at most 50) | 13 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/startup` |
| beta reference | startup | ff_1v98_70c_rc_high | bench's own | iref_na | 98.091 | reference_current: met (at least 60, at most 160) | 13 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/startup` |
| test multiplexer | ramp | ff_1v62_70c | vavg=0.1 | trip_fall_v | 0.015536 | none | 7 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v62_70c | vavg=0.1 | trip_rise_v | 0.053914 | none | 7 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v62_70c | vavg=0.9 | trip_fall_v | 0.81297 | none | 7 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v62_70c | vavg=0.9 | trip_rise_v | 0.85274 | none | 7 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.9` |
| test multiplexer | ramp | sf_1v62_0c | vavg=0.1 | trip_fall_v | 0.025551 | none | 14 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.1` |
| test multiplexer | ramp | sf_1v62_0c | vavg=0.1 | trip_rise_v | 0.061821 | none | 14 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.1` |
| test multiplexer | ramp | sf_1v62_0c | vavg=0.9 | trip_fall_v | 0.82362 | none | 13 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.9` |
| test multiplexer | ramp | sf_1v62_0c | vavg=0.9 | trip_rise_v | 0.86136 | none | 13 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.9` |
| test multiplexer | ramp | sf_1v62_70c | vavg=0.1 | trip_fall_v | 0.017024 | none | 17 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.1` |
| test multiplexer | ramp | sf_1v62_70c | vavg=0.1 | trip_rise_v | 0.05506 | none | 17 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.1` |
| test multiplexer | ramp | sf_1v62_70c | vavg=0.9 | trip_fall_v | 0.81399 | none | 16 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.9` |
| test multiplexer | ramp | sf_1v62_70c | vavg=0.9 | trip_rise_v | 0.85372 | none | 16 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v98_0c | vavg=0.1 | trip_fall_v | 0.023766 | none | 14 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v98_0c | vavg=0.1 | trip_rise_v | 0.060285 | none | 14 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v98_0c | vavg=0.9 | trip_fall_v | 0.8225 | none | 15 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v98_0c | vavg=0.9 | trip_rise_v | 0.85992 | none | 15 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.9` |
| test multiplexer | ramp | ss_1v62_0c_rc_low | vavg=0.1 | trip_fall_v | 0.023516 | none | 15 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.1 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.1` |
| test multiplexer | ramp | ss_1v62_0c_rc_low | vavg=0.1 | trip_rise_v | 0.057322 | none | 15 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.1 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.1` |
| test multiplexer | ramp | ss_1v62_0c_rc_low | vavg=0.9 | trip_fall_v | 0.8216 | none | 13 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.9 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.9` |
| test multiplexer | ramp | ss_1v62_0c_rc_low | vavg=0.9 | trip_rise_v | 0.85671 | none | 13 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.9 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v98_70c_rc_high | vavg=0.1 | trip_fall_v | 0.016872 | none | 13 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v98_70c_rc_high | vavg=0.1 | trip_rise_v | 0.055315 | none | 13 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v98_70c_rc_high | vavg=0.9 | trip_fall_v | 0.81485 | none | 14 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v98_70c_rc_high | vavg=0.9 | trip_rise_v | 0.85441 | none | 14 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.9` |

174 figures were asked for, 0 could not be produced and 4 missed or had no verdict on their locked row. The 42 runs took 5.6 minutes of wall time.
