# Crossings

The locked corners (tt, ss_cold, ff_hot, fs_cold and fs_hot) leave out some combinations of process, supply, temperature and passives that the specification's ranges allow. Each block's shortest bench was run once at each of them. The runs below are of commit `cbfe6c0`, made by `make crossings`, which clones that commit into a temporary folder, adds the crossings to the clone's copy of signoff/regenslicer.limits.toml and runs every command there with at most two simulations at once. The changed limits file is never committed.

The netlists, as signoff sim reported them: Schematic of beta_reference, sky130_fd_sc_hd__dfxtp_1; Schematic of envelope_detector, test_mux, averaging_filter, beta_reference; Schematic of sky130_fd_sc_hd__dfxtp_1, envelope_detector, test_mux, averaging_filter, beta_reference; Schematic of test_mux, averaging_filter, beta_reference. A cell that these lists leave out and that has a layout in the configuration (comparator) was simulated from its extracted netlist.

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
| envelope detector | envelope | ff_1v62_70c | amp=0.5 | env_mv | 457.26 | envelope_level: met (at least 450); envelope_floor: met (at least 130) | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.5 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v62_70c | amp=0.5 | ripple_mv | 14.652 | envelope_ripple: met (at most 25) | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.5 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v62_70c | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.5 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v62_70c | amp=0.5 | fall_v_per_us | 0.12376 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.5 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v62_70c | amp=0.5 | recovery_mv | 6.9904 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.5 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v62_70c | amp=0.5 | rf_peak_mv | 499.96 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.5 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | env_mv | 798.34 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | ripple_mv | 18.467 | envelope_ripple: met (at most 25) | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | fall_v_per_us | 0.12824 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | recovery_mv | 7.1631 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | rf_peak_mv | 700.83 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | env_mv | 305.5 | envelope_level: missed (at least 450); envelope_floor: met (at least 130) | 12 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | ripple_mv | 13.702 | envelope_ripple: met (at most 25) | 12 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 12 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | fall_v_per_us | 0.096513 | none | 12 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | recovery_mv | 5.3004 | none | 12 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | rf_peak_mv | 500.61 | none | 12 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | env_mv | 651.04 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | ripple_mv | 17.645 | envelope_ripple: met (at most 25) | 13 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 13 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | fall_v_per_us | 0.10032 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | recovery_mv | 6.1376 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | rf_peak_mv | 700.61 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | env_mv | 447.22 | envelope_level: missed (at least 450); envelope_floor: met (at least 130) | 13 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | ripple_mv | 14.35 | envelope_ripple: met (at most 25) | 13 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 13 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | fall_v_per_us | 0.12766 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | recovery_mv | 6.9749 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | rf_peak_mv | 499.98 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | env_mv | 789.81 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | ripple_mv | 17.917 | envelope_ripple: met (at most 25) | 13 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 13 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | fall_v_per_us | 0.13053 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | recovery_mv | 7.459 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | rf_peak_mv | 700.87 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | env_mv | 314.56 | envelope_level: missed (at least 450); envelope_floor: met (at least 130) | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | ripple_mv | 14.719 | envelope_ripple: met (at most 25) | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | fall_v_per_us | 0.10053 | none | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | recovery_mv | 5.0865 | none | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | rf_peak_mv | 500.62 | none | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | env_mv | 664.26 | none | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | ripple_mv | 18.652 | envelope_ripple: met (at most 25) | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | fall_v_per_us | 0.10393 | none | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | recovery_mv | 6.2163 | none | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | rf_peak_mv | 700.89 | none | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | env_mv | 135.11 | envelope_level: missed (at least 450); envelope_floor: met (at least 130) | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | ripple_mv | 14.884 | envelope_ripple: met (at most 25) | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | fall_v_per_us | 0.11829 | none | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | recovery_mv | 4.359 | none | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | rf_peak_mv | 500.55 | none | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | env_mv | 468.59 | none | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | ripple_mv | 18.671 | envelope_ripple: met (at most 25) | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | fall_v_per_us | 0.13243 | none | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | recovery_mv | 6.0635 | none | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | rf_peak_mv | 700.84 | none | 12 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | env_mv | 465.72 | envelope_level: met (at least 450); envelope_floor: met (at least 130) | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | ripple_mv | 13.898 | envelope_ripple: met (at most 25) | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | fall_v_per_us | 0.10361 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | recovery_mv | 6.795 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | rf_peak_mv | 500.53 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | env_mv | 807.47 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | ripple_mv | 17.52 | envelope_ripple: met (at most 25) | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | fall_v_per_us | 0.10625 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | recovery_mv | 7.1295 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | rf_peak_mv | 700.84 | none | 13 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| averaging filter | averager | ff_1v62_70c | bench's own | dc_offset_mv | 2.2764 | average_dc: met (at most 5) | 10 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/averager` |
| averaging filter | averager | ff_1v62_70c | bench's own | settle_error_mv | 3.7216 | average_settling: met (at most 10) | 10 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/averager` |
| averaging filter | averager | ff_1v62_70c | bench's own | train_shift_mv | 5.8557 | average_train: met (at most 10) | 10 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/averager` |
| averaging filter | averager | sf_1v62_0c | bench's own | dc_offset_mv | 1.1643 | average_dc: met (at most 5) | 11 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/averager` |
| averaging filter | averager | sf_1v62_0c | bench's own | settle_error_mv | 3.1496 | average_settling: met (at most 10) | 11 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/averager` |
| averaging filter | averager | sf_1v62_0c | bench's own | train_shift_mv | 4.6527 | average_train: met (at most 10) | 11 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/averager` |
| averaging filter | averager | sf_1v62_70c | bench's own | dc_offset_mv | 2.8061 | average_dc: met (at most 5) | 10 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/averager` |
| averaging filter | averager | sf_1v62_70c | bench's own | settle_error_mv | 4.1642 | average_settling: met (at most 10) | 10 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/averager` |
| averaging filter | averager | sf_1v62_70c | bench's own | train_shift_mv | 5.8128 | average_train: met (at most 10) | 10 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/averager` |
| averaging filter | averager | ff_1v98_0c | bench's own | dc_offset_mv | 1.4353 | average_dc: met (at most 5) | 9 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/averager` |
| averaging filter | averager | ff_1v98_0c | bench's own | settle_error_mv | 2.2605 | average_settling: met (at most 10) | 9 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/averager` |
| averaging filter | averager | ff_1v98_0c | bench's own | train_shift_mv | 4.789 | average_train: met (at most 10) | 9 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/averager` |
| averaging filter | averager | ss_1v62_0c_rc_low | bench's own | dc_offset_mv | 1.7535 | average_dc: met (at most 5) | 10 | `signoff sim signoff/regenslicer.toml averager --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/averager` |
| averaging filter | averager | ss_1v62_0c_rc_low | bench's own | settle_error_mv | 0.3863 | average_settling: met (at most 10) | 10 | `signoff sim signoff/regenslicer.toml averager --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/averager` |
| averaging filter | averager | ss_1v62_0c_rc_low | bench's own | train_shift_mv | 5.6776 | average_train: met (at most 10) | 10 | `signoff sim signoff/regenslicer.toml averager --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/averager` |
| averaging filter | averager | ff_1v98_70c_rc_high | bench's own | dc_offset_mv | 3.4196 | average_dc: met (at most 5) | 10 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/averager` |
| averaging filter | averager | ff_1v98_70c_rc_high | bench's own | settle_error_mv | 6.8286 | average_settling: met (at most 10) | 10 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/averager` |
| averaging filter | averager | ff_1v98_70c_rc_high | bench's own | train_shift_mv | 5.0569 | average_train: met (at most 10) | 10 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/averager` |
| comparator | ramp | ff_1v62_70c | vavg=0.1 | trip_fall_mv | 84.464 | trip_fall: met (at least 40, at most 100) | 5 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.1` |
| comparator | ramp | ff_1v62_70c | vavg=0.1 | hyst_mv | 38.377 | hysteresis: met (at least 15, at most 45) | 5 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.1` |
| comparator | ramp | ff_1v62_70c | vavg=0.9 | trip_fall_mv | 87.032 | trip_fall: met (at least 40, at most 100) | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.9` |
| comparator | ramp | ff_1v62_70c | vavg=0.9 | hyst_mv | 39.77 | hysteresis: met (at least 15, at most 45) | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.9` |
| comparator | comparator | ff_1v62_70c | vavg=0.4 | delay_fall_us | 1.4428 | none | 6 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/ff_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v62_70c | vavg=0.4 | delay_rise_us | 1.4815 | none | 6 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/ff_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v62_70c | vavg=0.4 | delay_skew_us | 0.03876 | comparator_skew: met (at most 0.3) | 6 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/ff_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v62_70c | vavg=0.4 | inp_headroom_mv | 202.41 | comparator_headroom: met (at least 100) | 6 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/ff_1v62_70c/comparator_vavg_0.4` |
| comparator | ramp | sf_1v62_0c | vavg=0.1 | trip_fall_mv | 74.449 | trip_fall: met (at least 40, at most 100) | 5 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.1` |
| comparator | ramp | sf_1v62_0c | vavg=0.1 | hyst_mv | 36.27 | hysteresis: met (at least 15, at most 45) | 5 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.1` |
| comparator | ramp | sf_1v62_0c | vavg=0.9 | trip_fall_mv | 76.375 | trip_fall: met (at least 40, at most 100) | 5 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.9` |
| comparator | ramp | sf_1v62_0c | vavg=0.9 | hyst_mv | 37.739 | hysteresis: met (at least 15, at most 45) | 5 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.9` |
| comparator | comparator | sf_1v62_0c | vavg=0.4 | delay_fall_us | 1.717 | none | 6 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_0c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_0c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_0c | vavg=0.4 | delay_rise_us | 1.7533 | none | 6 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_0c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_0c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_0c | vavg=0.4 | delay_skew_us | 0.03634 | comparator_skew: met (at most 0.3) | 6 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_0c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_0c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_0c | vavg=0.4 | inp_headroom_mv | 534.11 | comparator_headroom: met (at least 100) | 6 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_0c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_0c/comparator_vavg_0.4` |
| comparator | ramp | sf_1v62_70c | vavg=0.1 | trip_fall_mv | 82.976 | trip_fall: met (at least 40, at most 100) | 5 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.1` |
| comparator | ramp | sf_1v62_70c | vavg=0.1 | hyst_mv | 38.036 | hysteresis: met (at least 15, at most 45) | 5 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.1` |
| comparator | ramp | sf_1v62_70c | vavg=0.9 | trip_fall_mv | 86.014 | trip_fall: met (at least 40, at most 100) | 4 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.9` |
| comparator | ramp | sf_1v62_70c | vavg=0.9 | hyst_mv | 39.738 | hysteresis: met (at least 15, at most 45) | 4 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.9` |
| comparator | comparator | sf_1v62_70c | vavg=0.4 | delay_fall_us | 1.4963 | none | 6 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_70c | vavg=0.4 | delay_rise_us | 1.5258 | none | 6 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_70c | vavg=0.4 | delay_skew_us | 0.02948 | comparator_skew: met (at most 0.3) | 6 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_70c | vavg=0.4 | inp_headroom_mv | 396.66 | comparator_headroom: met (at least 100) | 6 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_70c/comparator_vavg_0.4` |
| comparator | ramp | ff_1v98_0c | vavg=0.1 | trip_fall_mv | 76.234 | trip_fall: met (at least 40, at most 100) | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.1` |
| comparator | ramp | ff_1v98_0c | vavg=0.1 | hyst_mv | 36.518 | hysteresis: met (at least 15, at most 45) | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.1` |
| comparator | ramp | ff_1v98_0c | vavg=0.9 | trip_fall_mv | 77.501 | trip_fall: met (at least 40, at most 100) | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.9` |
| comparator | ramp | ff_1v98_0c | vavg=0.9 | hyst_mv | 37.425 | hysteresis: met (at least 15, at most 45) | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.9` |
| comparator | comparator | ff_1v98_0c | vavg=0.4 | delay_fall_us | 1.6381 | none | 6 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_0c --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_0c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_0c | vavg=0.4 | delay_rise_us | 1.709 | none | 6 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_0c --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_0c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_0c | vavg=0.4 | delay_skew_us | 0.07086 | comparator_skew: met (at most 0.3) | 6 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_0c --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_0c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_0c | vavg=0.4 | inp_headroom_mv | 383.71 | comparator_headroom: met (at least 100) | 6 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_0c --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_0c/comparator_vavg_0.4` |
| comparator | ramp | ss_1v62_0c_rc_low | vavg=0.1 | trip_fall_mv | 76.484 | trip_fall: met (at least 40, at most 100) | 5 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.1 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.1` |
| comparator | ramp | ss_1v62_0c_rc_low | vavg=0.1 | hyst_mv | 33.806 | hysteresis: met (at least 15, at most 45) | 5 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.1 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.1` |
| comparator | ramp | ss_1v62_0c_rc_low | vavg=0.9 | trip_fall_mv | 78.403 | trip_fall: met (at least 40, at most 100) | 5 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.9 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.9` |
| comparator | ramp | ss_1v62_0c_rc_low | vavg=0.9 | hyst_mv | 35.112 | hysteresis: met (at least 15, at most 45) | 5 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.9 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.9` |
| comparator | comparator | ss_1v62_0c_rc_low | vavg=0.4 | delay_fall_us | 1.4636 | none | 6 | `signoff sim signoff/regenslicer.toml comparator --corner ss_1v62_0c_rc_low --at vavg=0.4 -j 1 --out build/crossings/ss_1v62_0c_rc_low/comparator_vavg_0.4` |
| comparator | comparator | ss_1v62_0c_rc_low | vavg=0.4 | delay_rise_us | 1.4879 | none | 6 | `signoff sim signoff/regenslicer.toml comparator --corner ss_1v62_0c_rc_low --at vavg=0.4 -j 1 --out build/crossings/ss_1v62_0c_rc_low/comparator_vavg_0.4` |
| comparator | comparator | ss_1v62_0c_rc_low | vavg=0.4 | delay_skew_us | 0.02422 | comparator_skew: met (at most 0.3) | 6 | `signoff sim signoff/regenslicer.toml comparator --corner ss_1v62_0c_rc_low --at vavg=0.4 -j 1 --out build/crossings/ss_1v62_0c_rc_low/comparator_vavg_0.4` |
| comparator | comparator | ss_1v62_0c_rc_low | vavg=0.4 | inp_headroom_mv | 495 | comparator_headroom: met (at least 100) | 6 | `signoff sim signoff/regenslicer.toml comparator --corner ss_1v62_0c_rc_low --at vavg=0.4 -j 1 --out build/crossings/ss_1v62_0c_rc_low/comparator_vavg_0.4` |
| comparator | ramp | ff_1v98_70c_rc_high | vavg=0.1 | trip_fall_mv | 83.061 | trip_fall: met (at least 40, at most 100) | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.1` |
| comparator | ramp | ff_1v98_70c_rc_high | vavg=0.1 | hyst_mv | 38.581 | hysteresis: met (at least 15, at most 45) | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.1` |
| comparator | ramp | ff_1v98_70c_rc_high | vavg=0.9 | trip_fall_mv | 85.077 | trip_fall: met (at least 40, at most 100) | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.9` |
| comparator | ramp | ff_1v98_70c_rc_high | vavg=0.9 | hyst_mv | 39.695 | hysteresis: met (at least 15, at most 45) | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.9` |
| comparator | comparator | ff_1v98_70c_rc_high | vavg=0.4 | delay_fall_us | 1.5616 | none | 6 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_70c_rc_high --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_70c_rc_high/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_70c_rc_high | vavg=0.4 | delay_rise_us | 1.6272 | none | 6 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_70c_rc_high --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_70c_rc_high/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_70c_rc_high | vavg=0.4 | delay_skew_us | 0.06552 | comparator_skew: met (at most 0.3) | 6 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_70c_rc_high --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_70c_rc_high/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_70c_rc_high | vavg=0.4 | inp_headroom_mv | 244.85 | comparator_headroom: met (at least 100) | 6 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_70c_rc_high --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_70c_rc_high/comparator_vavg_0.4` |
| beta reference | startup | ff_1v62_70c | bench's own | settle_us | 0.015 | startup: met (at most 50) | 5 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/startup` |
| beta reference | startup | ff_1v62_70c | bench's own | iref_na | 105.39 | reference_current: met (at least 60, at most 160) | 5 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/startup` |
| beta reference | startup | sf_1v62_0c | bench's own | settle_us | 0.675 | startup: met (at most 50) | 6 | `signoff sim signoff/regenslicer.toml startup --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/startup` |
| beta reference | startup | sf_1v62_0c | bench's own | iref_na | 91.23 | reference_current: met (at least 60, at most 160) | 6 | `signoff sim signoff/regenslicer.toml startup --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/startup` |
| beta reference | startup | sf_1v62_70c | bench's own | settle_us | 0 | startup: met (at most 50) | 6 | `signoff sim signoff/regenslicer.toml startup --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/startup` |
| beta reference | startup | sf_1v62_70c | bench's own | iref_na | 108.78 | reference_current: met (at least 60, at most 160) | 6 | `signoff sim signoff/regenslicer.toml startup --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/startup` |
| beta reference | startup | ff_1v98_0c | bench's own | settle_us | 0.075 | startup: met (at most 50) | 6 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/startup` |
| beta reference | startup | ff_1v98_0c | bench's own | iref_na | 91.877 | reference_current: met (at least 60, at most 160) | 6 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/startup` |
| beta reference | startup | ss_1v62_0c_rc_low | bench's own | settle_us | 0.875 | startup: met (at most 50) | 6 | `signoff sim signoff/regenslicer.toml startup --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/startup` |
| beta reference | startup | ss_1v62_0c_rc_low | bench's own | iref_na | 111.58 | reference_current: met (at least 60, at most 160) | 6 | `signoff sim signoff/regenslicer.toml startup --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/startup` |
| beta reference | startup | ff_1v98_70c_rc_high | bench's own | settle_us | 0.075 | startup: met (at most 50) | 5 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/startup` |
| beta reference | startup | ff_1v98_70c_rc_high | bench's own | iref_na | 95.753 | reference_current: met (at least 60, at most 160) | 5 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/startup` |
| test multiplexer | ramp | ff_1v62_70c | vavg=0.1 | trip_fall_v | 0.015536 | none | 5 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v62_70c | vavg=0.1 | trip_rise_v | 0.053914 | none | 5 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v62_70c | vavg=0.9 | trip_fall_v | 0.81297 | none | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v62_70c | vavg=0.9 | trip_rise_v | 0.85274 | none | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.9` |
| test multiplexer | ramp | sf_1v62_0c | vavg=0.1 | trip_fall_v | 0.025551 | none | 5 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.1` |
| test multiplexer | ramp | sf_1v62_0c | vavg=0.1 | trip_rise_v | 0.061821 | none | 5 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.1` |
| test multiplexer | ramp | sf_1v62_0c | vavg=0.9 | trip_fall_v | 0.82363 | none | 5 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.9` |
| test multiplexer | ramp | sf_1v62_0c | vavg=0.9 | trip_rise_v | 0.86136 | none | 5 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.9` |
| test multiplexer | ramp | sf_1v62_70c | vavg=0.1 | trip_fall_v | 0.017024 | none | 5 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.1` |
| test multiplexer | ramp | sf_1v62_70c | vavg=0.1 | trip_rise_v | 0.05506 | none | 5 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.1` |
| test multiplexer | ramp | sf_1v62_70c | vavg=0.9 | trip_fall_v | 0.81399 | none | 4 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.9` |
| test multiplexer | ramp | sf_1v62_70c | vavg=0.9 | trip_rise_v | 0.85372 | none | 4 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v98_0c | vavg=0.1 | trip_fall_v | 0.023766 | none | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v98_0c | vavg=0.1 | trip_rise_v | 0.060285 | none | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v98_0c | vavg=0.9 | trip_fall_v | 0.8225 | none | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v98_0c | vavg=0.9 | trip_rise_v | 0.85992 | none | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.9` |
| test multiplexer | ramp | ss_1v62_0c_rc_low | vavg=0.1 | trip_fall_v | 0.023516 | none | 5 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.1 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.1` |
| test multiplexer | ramp | ss_1v62_0c_rc_low | vavg=0.1 | trip_rise_v | 0.057322 | none | 5 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.1 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.1` |
| test multiplexer | ramp | ss_1v62_0c_rc_low | vavg=0.9 | trip_fall_v | 0.8216 | none | 5 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.9 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.9` |
| test multiplexer | ramp | ss_1v62_0c_rc_low | vavg=0.9 | trip_rise_v | 0.85671 | none | 5 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.9 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v98_70c_rc_high | vavg=0.1 | trip_fall_v | 0.016939 | none | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v98_70c_rc_high | vavg=0.1 | trip_rise_v | 0.055519 | none | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v98_70c_rc_high | vavg=0.9 | trip_fall_v | 0.81492 | none | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v98_70c_rc_high | vavg=0.9 | trip_rise_v | 0.85462 | none | 4 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.9` |

174 figures were asked for, 0 could not be produced and 4 missed or had no verdict on their locked row. The 42 runs took 2.8 minutes of wall time.
