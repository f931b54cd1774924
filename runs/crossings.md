# Crossings

The locked corners (tt, ss_cold, ff_hot, fs_cold and fs_hot) leave out some combinations of process, supply, temperature and passives that the specification's ranges allow. Each block's shortest bench was run once at each of them. The runs below are of commit `6c03199`, made by `make crossings`, which clones that commit into a temporary folder, adds the crossings to the clone's copy of signoff/regenslicer.limits.toml and runs every command there with at most two simulations at once. The changed limits file is never committed.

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
| envelope detector | envelope | ff_1v62_70c | amp=0.5 | env_mv | 454.68 | envelope_level: met (at least 450); envelope_floor: met (at least 130) | 25 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.5 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v62_70c | amp=0.5 | ripple_mv | 15.828 | envelope_ripple: met (at most 25) | 25 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.5 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v62_70c | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 25 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.5 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v62_70c | amp=0.5 | fall_v_per_us | 0.11263 | none | 25 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.5 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v62_70c | amp=0.5 | recovery_mv | 6.6833 | none | 25 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.5 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v62_70c | amp=0.5 | rf_peak_mv | 500.49 | none | 25 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.5 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | env_mv | 794.94 | none | 30 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | ripple_mv | 19.811 | envelope_ripple: met (at most 25) | 30 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 30 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | fall_v_per_us | 0.11619 | none | 30 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | recovery_mv | 7.2644 | none | 30 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | rf_peak_mv | 700.16 | none | 30 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | env_mv | 302.97 | envelope_level: missed (at least 450); envelope_floor: met (at least 130) | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | ripple_mv | 14.776 | envelope_ripple: met (at most 25) | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | fall_v_per_us | 0.089547 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | recovery_mv | 4.9376 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | rf_peak_mv | 500.54 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | env_mv | 647.84 | none | 28 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | ripple_mv | 19.349 | envelope_ripple: met (at most 25) | 28 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 28 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | fall_v_per_us | 0.10554 | none | 28 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | recovery_mv | 5.8458 | none | 28 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | rf_peak_mv | 700.75 | none | 28 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | env_mv | 444.58 | envelope_level: missed (at least 450); envelope_floor: met (at least 130) | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | ripple_mv | 15.497 | envelope_ripple: met (at most 25) | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | fall_v_per_us | 0.117 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | recovery_mv | 6.5505 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | rf_peak_mv | 500.5 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | env_mv | 786.74 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | ripple_mv | 19.282 | envelope_ripple: met (at most 25) | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | fall_v_per_us | 0.12018 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | recovery_mv | 7.6571 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | rf_peak_mv | 700.75 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | env_mv | 312.25 | envelope_level: missed (at least 450); envelope_floor: met (at least 130) | 31 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | ripple_mv | 15.687 | envelope_ripple: met (at most 25) | 31 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 31 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | fall_v_per_us | 0.09344 | none | 31 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | recovery_mv | 5.0064 | none | 31 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | rf_peak_mv | 500.52 | none | 31 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | env_mv | 660.67 | none | 30 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | ripple_mv | 20.472 | envelope_ripple: met (at most 25) | 30 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 30 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | fall_v_per_us | 0.096593 | none | 30 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | recovery_mv | 5.9372 | none | 30 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | rf_peak_mv | 700.75 | none | 30 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | env_mv | 132.3 | envelope_level: missed (at least 450); envelope_floor: met (at least 130) | 31 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | ripple_mv | 15.463 | envelope_ripple: met (at most 25) | 31 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 31 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | fall_v_per_us | 0.11042 | none | 31 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | recovery_mv | 4.4177 | none | 31 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | rf_peak_mv | 500.48 | none | 31 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | env_mv | 464.24 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | ripple_mv | 20.401 | envelope_ripple: met (at most 25) | 27 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 27 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | fall_v_per_us | 0.12414 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | recovery_mv | 5.7355 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | rf_peak_mv | 700.43 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | env_mv | 461.5 | envelope_level: met (at least 450); envelope_floor: met (at least 130) | 34 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | ripple_mv | 14.953 | envelope_ripple: met (at most 25) | 34 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 34 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | fall_v_per_us | 0.10053 | none | 34 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | recovery_mv | 6.2606 | none | 34 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | rf_peak_mv | 500.49 | none | 34 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | env_mv | 802.64 | none | 35 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | ripple_mv | 19.035 | envelope_ripple: met (at most 25) | 35 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 35 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | fall_v_per_us | 0.10285 | none | 35 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | recovery_mv | 7.0306 | none | 35 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | rf_peak_mv | 700.1 | none | 35 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| averaging filter | averager | ff_1v62_70c | bench's own | dc_offset_mv | 2.2753 | average_dc: met (at most 5) | 21 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/averager` |
| averaging filter | averager | ff_1v62_70c | bench's own | settle_error_mv | 4.2539 | average_settling: met (at most 10) | 21 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/averager` |
| averaging filter | averager | ff_1v62_70c | bench's own | train_shift_mv | 6.6986 | average_train: met (at most 10) | 21 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/averager` |
| averaging filter | averager | sf_1v62_0c | bench's own | dc_offset_mv | 1.1643 | average_dc: met (at most 5) | 25 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/averager` |
| averaging filter | averager | sf_1v62_0c | bench's own | settle_error_mv | 3.8384 | average_settling: met (at most 10) | 25 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/averager` |
| averaging filter | averager | sf_1v62_0c | bench's own | train_shift_mv | 5.4794 | average_train: met (at most 10) | 25 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/averager` |
| averaging filter | averager | sf_1v62_70c | bench's own | dc_offset_mv | 2.805 | average_dc: met (at most 5) | 18 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/averager` |
| averaging filter | averager | sf_1v62_70c | bench's own | settle_error_mv | 4.6481 | average_settling: met (at most 10) | 18 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/averager` |
| averaging filter | averager | sf_1v62_70c | bench's own | train_shift_mv | 6.6414 | average_train: met (at most 10) | 18 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/averager` |
| averaging filter | averager | ff_1v98_0c | bench's own | dc_offset_mv | 1.4353 | average_dc: met (at most 5) | 21 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/averager` |
| averaging filter | averager | ff_1v98_0c | bench's own | settle_error_mv | 2.8635 | average_settling: met (at most 10) | 21 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/averager` |
| averaging filter | averager | ff_1v98_0c | bench's own | train_shift_mv | 5.6581 | average_train: met (at most 10) | 21 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/averager` |
| averaging filter | averager | ss_1v62_0c_rc_low | bench's own | dc_offset_mv | 1.7535 | average_dc: met (at most 5) | 20 | `signoff sim signoff/regenslicer.toml averager --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/averager` |
| averaging filter | averager | ss_1v62_0c_rc_low | bench's own | settle_error_mv | 0.5958 | average_settling: met (at most 10) | 20 | `signoff sim signoff/regenslicer.toml averager --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/averager` |
| averaging filter | averager | ss_1v62_0c_rc_low | bench's own | train_shift_mv | 6.5464 | average_train: met (at most 10) | 20 | `signoff sim signoff/regenslicer.toml averager --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/averager` |
| averaging filter | averager | ff_1v98_70c_rc_high | bench's own | dc_offset_mv | 3.3672 | average_dc: met (at most 5) | 28 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/averager` |
| averaging filter | averager | ff_1v98_70c_rc_high | bench's own | settle_error_mv | 7.2904 | average_settling: met (at most 10) | 28 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/averager` |
| averaging filter | averager | ff_1v98_70c_rc_high | bench's own | train_shift_mv | 5.95 | average_train: met (at most 10) | 28 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/averager` |
| comparator | ramp | ff_1v62_70c | vavg=0.1 | trip_fall_mv | 77.817 | trip_fall: met (at least 40, at most 100) | 15 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.1` |
| comparator | ramp | ff_1v62_70c | vavg=0.1 | hyst_mv | 28.113 | hysteresis: met (at least 15, at most 45) | 15 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.1` |
| comparator | ramp | ff_1v62_70c | vavg=0.9 | trip_fall_mv | 80.173 | trip_fall: met (at least 40, at most 100) | 13 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.9` |
| comparator | ramp | ff_1v62_70c | vavg=0.9 | hyst_mv | 29.247 | hysteresis: met (at least 15, at most 45) | 13 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.9` |
| comparator | comparator | ff_1v62_70c | vavg=0.4 | delay_fall_us | 0.66912 | none | 12 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/ff_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v62_70c | vavg=0.4 | delay_rise_us | 0.68535 | none | 12 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/ff_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v62_70c | vavg=0.4 | delay_skew_us | 0.01623 | comparator_skew: met (at most 0.3) | 12 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/ff_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v62_70c | vavg=0.4 | inp_headroom_mv | 221.84 | comparator_headroom: met (at least 100) | 12 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/ff_1v62_70c/comparator_vavg_0.4` |
| comparator | ramp | sf_1v62_0c | vavg=0.1 | trip_fall_mv | 74.794 | trip_fall: met (at least 40, at most 100) | 14 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.1` |
| comparator | ramp | sf_1v62_0c | vavg=0.1 | hyst_mv | 37.6 | hysteresis: met (at least 15, at most 45) | 14 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.1` |
| comparator | ramp | sf_1v62_0c | vavg=0.9 | trip_fall_mv | 76.742 | trip_fall: met (at least 40, at most 100) | 14 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.9` |
| comparator | ramp | sf_1v62_0c | vavg=0.9 | hyst_mv | 39.36 | hysteresis: met (at least 15, at most 45) | 14 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.9` |
| comparator | comparator | sf_1v62_0c | vavg=0.4 | delay_fall_us | 1.0323 | none | 12 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_0c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_0c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_0c | vavg=0.4 | delay_rise_us | 1.0827 | none | 12 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_0c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_0c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_0c | vavg=0.4 | delay_skew_us | 0.05041 | comparator_skew: met (at most 0.3) | 12 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_0c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_0c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_0c | vavg=0.4 | inp_headroom_mv | 550.84 | comparator_headroom: met (at least 100) | 12 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_0c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_0c/comparator_vavg_0.4` |
| comparator | ramp | sf_1v62_70c | vavg=0.1 | trip_fall_mv | 82.614 | trip_fall: met (at least 40, at most 100) | 13 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.1` |
| comparator | ramp | sf_1v62_70c | vavg=0.1 | hyst_mv | 39.838 | hysteresis: met (at least 15, at most 45) | 13 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.1` |
| comparator | ramp | sf_1v62_70c | vavg=0.9 | trip_fall_mv | 85.651 | trip_fall: met (at least 40, at most 100) | 12 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.9` |
| comparator | ramp | sf_1v62_70c | vavg=0.9 | hyst_mv | 41.825 | hysteresis: met (at least 15, at most 45) | 12 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.9` |
| comparator | comparator | sf_1v62_70c | vavg=0.4 | delay_fall_us | 0.86785 | none | 10 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_70c | vavg=0.4 | delay_rise_us | 0.90578 | none | 10 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_70c | vavg=0.4 | delay_skew_us | 0.03793 | comparator_skew: met (at most 0.3) | 10 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_70c | vavg=0.4 | inp_headroom_mv | 415.97 | comparator_headroom: met (at least 100) | 10 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_70c/comparator_vavg_0.4` |
| comparator | ramp | ff_1v98_0c | vavg=0.1 | trip_fall_mv | 74.29 | trip_fall: met (at least 40, at most 100) | 12 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.1` |
| comparator | ramp | ff_1v98_0c | vavg=0.1 | hyst_mv | 34.64 | hysteresis: met (at least 15, at most 45) | 12 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.1` |
| comparator | ramp | ff_1v98_0c | vavg=0.9 | trip_fall_mv | 75.592 | trip_fall: met (at least 40, at most 100) | 14 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.9` |
| comparator | ramp | ff_1v98_0c | vavg=0.9 | hyst_mv | 35.66 | hysteresis: met (at least 15, at most 45) | 14 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.9` |
| comparator | comparator | ff_1v98_0c | vavg=0.4 | delay_fall_us | 0.78428 | none | 11 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_0c --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_0c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_0c | vavg=0.4 | delay_rise_us | 0.83147 | none | 11 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_0c --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_0c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_0c | vavg=0.4 | delay_skew_us | 0.04719 | comparator_skew: met (at most 0.3) | 11 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_0c --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_0c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_0c | vavg=0.4 | inp_headroom_mv | 400.77 | comparator_headroom: met (at least 100) | 11 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_0c --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_0c/comparator_vavg_0.4` |
| comparator | ramp | ss_1v62_0c_rc_low | vavg=0.1 | trip_fall_mv | 75.794 | trip_fall: met (at least 40, at most 100) | 14 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.1 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.1` |
| comparator | ramp | ss_1v62_0c_rc_low | vavg=0.1 | hyst_mv | 35.869 | hysteresis: met (at least 15, at most 45) | 14 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.1 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.1` |
| comparator | ramp | ss_1v62_0c_rc_low | vavg=0.9 | trip_fall_mv | 77.73 | trip_fall: met (at least 40, at most 100) | 15 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.9 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.9` |
| comparator | ramp | ss_1v62_0c_rc_low | vavg=0.9 | hyst_mv | 37.475 | hysteresis: met (at least 15, at most 45) | 15 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.9 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.9` |
| comparator | comparator | ss_1v62_0c_rc_low | vavg=0.4 | delay_fall_us | 0.86738 | none | 11 | `signoff sim signoff/regenslicer.toml comparator --corner ss_1v62_0c_rc_low --at vavg=0.4 -j 1 --out build/crossings/ss_1v62_0c_rc_low/comparator_vavg_0.4` |
| comparator | comparator | ss_1v62_0c_rc_low | vavg=0.4 | delay_rise_us | 0.91026 | none | 11 | `signoff sim signoff/regenslicer.toml comparator --corner ss_1v62_0c_rc_low --at vavg=0.4 -j 1 --out build/crossings/ss_1v62_0c_rc_low/comparator_vavg_0.4` |
| comparator | comparator | ss_1v62_0c_rc_low | vavg=0.4 | delay_skew_us | 0.04288 | comparator_skew: met (at most 0.3) | 11 | `signoff sim signoff/regenslicer.toml comparator --corner ss_1v62_0c_rc_low --at vavg=0.4 -j 1 --out build/crossings/ss_1v62_0c_rc_low/comparator_vavg_0.4` |
| comparator | comparator | ss_1v62_0c_rc_low | vavg=0.4 | inp_headroom_mv | 511.93 | comparator_headroom: met (at least 100) | 11 | `signoff sim signoff/regenslicer.toml comparator --corner ss_1v62_0c_rc_low --at vavg=0.4 -j 1 --out build/crossings/ss_1v62_0c_rc_low/comparator_vavg_0.4` |
| comparator | ramp | ff_1v98_70c_rc_high | vavg=0.1 | trip_fall_mv | 76.36 | trip_fall: met (at least 40, at most 100) | 17 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.1` |
| comparator | ramp | ff_1v98_70c_rc_high | vavg=0.1 | hyst_mv | 27.808 | hysteresis: met (at least 15, at most 45) | 17 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.1` |
| comparator | ramp | ff_1v98_70c_rc_high | vavg=0.9 | trip_fall_mv | 78.205 | trip_fall: met (at least 40, at most 100) | 17 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.9` |
| comparator | ramp | ff_1v98_70c_rc_high | vavg=0.9 | hyst_mv | 28.693 | hysteresis: met (at least 15, at most 45) | 17 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.9` |
| comparator | comparator | ff_1v98_70c_rc_high | vavg=0.4 | delay_fall_us | 0.70952 | none | 14 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_70c_rc_high --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_70c_rc_high/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_70c_rc_high | vavg=0.4 | delay_rise_us | 0.74022 | none | 14 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_70c_rc_high --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_70c_rc_high/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_70c_rc_high | vavg=0.4 | delay_skew_us | 0.0307 | comparator_skew: met (at most 0.3) | 14 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_70c_rc_high --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_70c_rc_high/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_70c_rc_high | vavg=0.4 | inp_headroom_mv | 264.87 | comparator_headroom: met (at least 100) | 14 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_70c_rc_high --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_70c_rc_high/comparator_vavg_0.4` |
| beta reference | startup | ff_1v62_70c | bench's own | settle_us | 0.075 | startup: met (at most 50) | 19 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/startup` |
| beta reference | startup | ff_1v62_70c | bench's own | iref_na | 105.39 | reference_current: met (at least 60, at most 160) | 19 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/startup` |
| beta reference | startup | sf_1v62_0c | bench's own | settle_us | 10.875 | startup: met (at most 50) | 15 | `signoff sim signoff/regenslicer.toml startup --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/startup` |
| beta reference | startup | sf_1v62_0c | bench's own | iref_na | 91.23 | reference_current: met (at least 60, at most 160) | 15 | `signoff sim signoff/regenslicer.toml startup --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/startup` |
| beta reference | startup | sf_1v62_70c | bench's own | settle_us | 1.925 | startup: met (at most 50) | 14 | `signoff sim signoff/regenslicer.toml startup --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/startup` |
| beta reference | startup | sf_1v62_70c | bench's own | iref_na | 108.78 | reference_current: met (at least 60, at most 160) | 14 | `signoff sim signoff/regenslicer.toml startup --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/startup` |
| beta reference | startup | ff_1v98_0c | bench's own | settle_us | 0.4673 | startup: met (at most 50) | 17 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/startup` |
| beta reference | startup | ff_1v98_0c | bench's own | iref_na | 91.877 | reference_current: met (at least 60, at most 160) | 17 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/startup` |
| beta reference | startup | ss_1v62_0c_rc_low | bench's own | settle_us | 9.775 | startup: met (at most 50) | 32 | `signoff sim signoff/regenslicer.toml startup --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/startup` |
| beta reference | startup | ss_1v62_0c_rc_low | bench's own | iref_na | 111.58 | reference_current: met (at least 60, at most 160) | 32 | `signoff sim signoff/regenslicer.toml startup --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/startup` |
| beta reference | startup | ff_1v98_70c_rc_high | bench's own | settle_us | 0.275 | startup: met (at most 50) | 27 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/startup` |
| beta reference | startup | ff_1v98_70c_rc_high | bench's own | iref_na | 98.091 | reference_current: met (at least 60, at most 160) | 27 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/startup` |
| test multiplexer | ramp | ff_1v62_70c | vavg=0.1 | trip_fall_v | 0.022183 | none | 15 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v62_70c | vavg=0.1 | trip_rise_v | 0.050296 | none | 15 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v62_70c | vavg=0.9 | trip_fall_v | 0.81983 | none | 13 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v62_70c | vavg=0.9 | trip_rise_v | 0.84907 | none | 13 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.9` |
| test multiplexer | ramp | sf_1v62_0c | vavg=0.1 | trip_fall_v | 0.025206 | none | 14 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.1` |
| test multiplexer | ramp | sf_1v62_0c | vavg=0.1 | trip_rise_v | 0.062806 | none | 14 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.1` |
| test multiplexer | ramp | sf_1v62_0c | vavg=0.9 | trip_fall_v | 0.82326 | none | 14 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.9` |
| test multiplexer | ramp | sf_1v62_0c | vavg=0.9 | trip_rise_v | 0.86262 | none | 14 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.9` |
| test multiplexer | ramp | sf_1v62_70c | vavg=0.1 | trip_fall_v | 0.017386 | none | 13 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.1` |
| test multiplexer | ramp | sf_1v62_70c | vavg=0.1 | trip_rise_v | 0.057224 | none | 13 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.1` |
| test multiplexer | ramp | sf_1v62_70c | vavg=0.9 | trip_fall_v | 0.81435 | none | 12 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.9` |
| test multiplexer | ramp | sf_1v62_70c | vavg=0.9 | trip_rise_v | 0.85617 | none | 12 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v98_0c | vavg=0.1 | trip_fall_v | 0.02571 | none | 12 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v98_0c | vavg=0.1 | trip_rise_v | 0.06035 | none | 12 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v98_0c | vavg=0.9 | trip_fall_v | 0.82441 | none | 14 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v98_0c | vavg=0.9 | trip_rise_v | 0.86007 | none | 14 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.9` |
| test multiplexer | ramp | ss_1v62_0c_rc_low | vavg=0.1 | trip_fall_v | 0.024206 | none | 14 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.1 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.1` |
| test multiplexer | ramp | ss_1v62_0c_rc_low | vavg=0.1 | trip_rise_v | 0.060075 | none | 14 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.1 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.1` |
| test multiplexer | ramp | ss_1v62_0c_rc_low | vavg=0.9 | trip_fall_v | 0.82227 | none | 15 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.9 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.9` |
| test multiplexer | ramp | ss_1v62_0c_rc_low | vavg=0.9 | trip_rise_v | 0.85974 | none | 15 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.9 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v98_70c_rc_high | vavg=0.1 | trip_fall_v | 0.02364 | none | 17 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v98_70c_rc_high | vavg=0.1 | trip_rise_v | 0.051448 | none | 17 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v98_70c_rc_high | vavg=0.9 | trip_fall_v | 0.8218 | none | 17 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v98_70c_rc_high | vavg=0.9 | trip_rise_v | 0.85049 | none | 17 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.9` |

174 figures were asked for, 0 could not be produced and 4 missed or had no verdict on their locked row. The 42 runs took 7.2 minutes of wall time.
