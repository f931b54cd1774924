# Crossings

The locked corners (tt, ss_cold, ff_hot, fs_cold and fs_hot) leave out some combinations of process, supply, temperature and passives that the specification's ranges allow. Each block's shortest bench was run once at each of them. The runs below are of commit `f5bb5e3`, made by `make crossings`, which clones that commit into a temporary folder, adds the crossings to the clone's copy of signoff/regenslicer.limits.toml and runs every command there with at most two simulations at once. The changed limits file is never committed.

The netlists, as signoff sim reported them: Configured netlists; Schematic of sky130_fd_sc_hd__dfxtp_1. A cell that these lists leave out and that has a layout in the configuration (regenslicer, envelope_detector, averaging_filter, comparator, beta_reference, test_mux) was simulated from its extracted netlist.

The ramp bench reaches the comparator through the test multiplexer (tin to env_sel, tavg to avg), so its trip levels in volts stand for the multiplexer. The pattern and notch benches instantiate the whole macro, so where regenslicer has a layout in the configuration they simulate its flat extraction with the wiring between the blocks. A figure that a bench could not produce reads FAILED, with the reason.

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
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | env_mv | 794.94 | none | 29 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | ripple_mv | 19.811 | envelope_ripple: met (at most 25) | 29 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 29 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | fall_v_per_us | 0.11619 | none | 29 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | recovery_mv | 7.2644 | none | 29 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v62_70c | amp=0.7 | rf_peak_mv | 700.16 | none | 29 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v62_70c --at amp=0.7 -j 1 --out build/crossings/ff_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | env_mv | 302.97 | envelope_level: missed (at least 450); envelope_floor: met (at least 130) | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | ripple_mv | 14.776 | envelope_ripple: met (at most 25) | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | fall_v_per_us | 0.089547 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | recovery_mv | 4.9376 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.5 | rf_peak_mv | 500.54 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | env_mv | 647.84 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | ripple_mv | 19.349 | envelope_ripple: met (at most 25) | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | fall_v_per_us | 0.10554 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | recovery_mv | 5.8458 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_0c | amp=0.7 | rf_peak_mv | 700.75 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_0c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_0c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | env_mv | 444.58 | envelope_level: missed (at least 450); envelope_floor: met (at least 130) | 31 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | ripple_mv | 15.497 | envelope_ripple: met (at most 25) | 31 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 31 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | fall_v_per_us | 0.117 | none | 31 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | recovery_mv | 6.5505 | none | 31 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.5 | rf_peak_mv | 500.5 | none | 31 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.5 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.5` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | env_mv | 786.74 | none | 28 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | ripple_mv | 19.282 | envelope_ripple: met (at most 25) | 28 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 28 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | fall_v_per_us | 0.12018 | none | 28 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | recovery_mv | 7.6571 | none | 28 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | sf_1v62_70c | amp=0.7 | rf_peak_mv | 700.75 | none | 28 | `signoff sim signoff/regenslicer.toml envelope --corner sf_1v62_70c --at amp=0.7 -j 1 --out build/crossings/sf_1v62_70c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | env_mv | 312.25 | envelope_level: missed (at least 450); envelope_floor: met (at least 130) | 29 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | ripple_mv | 15.687 | envelope_ripple: met (at most 25) | 29 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 29 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | fall_v_per_us | 0.09344 | none | 29 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | recovery_mv | 5.0064 | none | 29 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.5 | rf_peak_mv | 500.52 | none | 29 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.5 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | env_mv | 660.67 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | ripple_mv | 20.472 | envelope_ripple: met (at most 25) | 27 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 27 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | fall_v_per_us | 0.096593 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | recovery_mv | 5.9372 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_0c | amp=0.7 | rf_peak_mv | 700.75 | none | 27 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_0c --at amp=0.7 -j 1 --out build/crossings/ff_1v98_0c/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | env_mv | 132.3 | envelope_level: missed (at least 450); envelope_floor: met (at least 130) | 29 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | ripple_mv | 15.463 | envelope_ripple: met (at most 25) | 29 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 29 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | fall_v_per_us | 0.11042 | none | 29 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | recovery_mv | 4.4177 | none | 29 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.5 | rf_peak_mv | 500.48 | none | 29 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.5 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.5` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | env_mv | 464.24 | none | 28 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | ripple_mv | 20.401 | envelope_ripple: met (at most 25) | 28 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 28 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | fall_v_per_us | 0.12414 | none | 28 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | recovery_mv | 5.7355 | none | 28 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ss_1v62_0c_rc_low | amp=0.7 | rf_peak_mv | 700.43 | none | 28 | `signoff sim signoff/regenslicer.toml envelope --corner ss_1v62_0c_rc_low --at amp=0.7 -j 1 --out build/crossings/ss_1v62_0c_rc_low/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | env_mv | 461.5 | envelope_level: met (at least 450); envelope_floor: met (at least 130) | 30 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | ripple_mv | 14.953 | envelope_ripple: met (at most 25) | 30 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | d2_well_na | 0 | envelope_well: met (at most 1) | 30 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | fall_v_per_us | 0.10053 | none | 30 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | recovery_mv | 6.2606 | none | 30 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.5 | rf_peak_mv | 500.49 | none | 30 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.5 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.5` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | env_mv | 802.64 | none | 25 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | ripple_mv | 19.035 | envelope_ripple: met (at most 25) | 25 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | d2_well_na | 0 | envelope_well: met (at most 1) | 25 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | fall_v_per_us | 0.10285 | none | 25 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | recovery_mv | 7.0306 | none | 25 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| envelope detector | envelope | ff_1v98_70c_rc_high | amp=0.7 | rf_peak_mv | 700.1 | none | 25 | `signoff sim signoff/regenslicer.toml envelope --corner ff_1v98_70c_rc_high --at amp=0.7 -j 1 --out build/crossings/ff_1v98_70c_rc_high/envelope_amp_0.7` |
| averaging filter | averager | ff_1v62_70c | bench's own | dc_offset_mv | 2.2753 | average_dc: met (at most 5) | 18 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/averager` |
| averaging filter | averager | ff_1v62_70c | bench's own | settle_error_mv | 4.2539 | average_settling: met (at most 10) | 18 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/averager` |
| averaging filter | averager | ff_1v62_70c | bench's own | train_shift_mv | 6.6986 | average_train: met (at most 10) | 18 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/averager` |
| averaging filter | averager | sf_1v62_0c | bench's own | dc_offset_mv | 1.1643 | average_dc: met (at most 5) | 24 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/averager` |
| averaging filter | averager | sf_1v62_0c | bench's own | settle_error_mv | 3.8384 | average_settling: met (at most 10) | 24 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/averager` |
| averaging filter | averager | sf_1v62_0c | bench's own | train_shift_mv | 5.4794 | average_train: met (at most 10) | 24 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/averager` |
| averaging filter | averager | sf_1v62_70c | bench's own | dc_offset_mv | 2.805 | average_dc: met (at most 5) | 21 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/averager` |
| averaging filter | averager | sf_1v62_70c | bench's own | settle_error_mv | 4.6481 | average_settling: met (at most 10) | 21 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/averager` |
| averaging filter | averager | sf_1v62_70c | bench's own | train_shift_mv | 6.6414 | average_train: met (at most 10) | 21 | `signoff sim signoff/regenslicer.toml averager --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/averager` |
| averaging filter | averager | ff_1v98_0c | bench's own | dc_offset_mv | 1.4353 | average_dc: met (at most 5) | 20 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/averager` |
| averaging filter | averager | ff_1v98_0c | bench's own | settle_error_mv | 2.8635 | average_settling: met (at most 10) | 20 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/averager` |
| averaging filter | averager | ff_1v98_0c | bench's own | train_shift_mv | 5.6581 | average_train: met (at most 10) | 20 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/averager` |
| averaging filter | averager | ss_1v62_0c_rc_low | bench's own | dc_offset_mv | 1.7535 | average_dc: met (at most 5) | 23 | `signoff sim signoff/regenslicer.toml averager --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/averager` |
| averaging filter | averager | ss_1v62_0c_rc_low | bench's own | settle_error_mv | 0.5958 | average_settling: met (at most 10) | 23 | `signoff sim signoff/regenslicer.toml averager --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/averager` |
| averaging filter | averager | ss_1v62_0c_rc_low | bench's own | train_shift_mv | 6.5464 | average_train: met (at most 10) | 23 | `signoff sim signoff/regenslicer.toml averager --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/averager` |
| averaging filter | averager | ff_1v98_70c_rc_high | bench's own | dc_offset_mv | 3.3672 | average_dc: met (at most 5) | 16 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/averager` |
| averaging filter | averager | ff_1v98_70c_rc_high | bench's own | settle_error_mv | 7.2904 | average_settling: met (at most 10) | 16 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/averager` |
| averaging filter | averager | ff_1v98_70c_rc_high | bench's own | train_shift_mv | 5.95 | average_train: met (at most 10) | 16 | `signoff sim signoff/regenslicer.toml averager --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/averager` |
| comparator | ramp | ff_1v62_70c | vavg=0.1 | trip_fall_mv | 77.816 | trip_fall: met (at least 40, at most 100) | 9 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.1` |
| comparator | ramp | ff_1v62_70c | vavg=0.1 | hyst_mv | 28.112 | hysteresis: met (at least 15, at most 45) | 9 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.1` |
| comparator | ramp | ff_1v62_70c | vavg=0.9 | trip_fall_mv | 80.172 | trip_fall: met (at least 40, at most 100) | 8 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.9` |
| comparator | ramp | ff_1v62_70c | vavg=0.9 | hyst_mv | 29.239 | hysteresis: met (at least 15, at most 45) | 8 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.9` |
| comparator | comparator | ff_1v62_70c | vavg=0.4 | delay_fall_us | 0.66912 | none | 12 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/ff_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v62_70c | vavg=0.4 | delay_rise_us | 0.68535 | none | 12 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/ff_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v62_70c | vavg=0.4 | delay_skew_us | 0.01623 | comparator_skew: met (at most 0.3) | 12 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/ff_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v62_70c | vavg=0.4 | inp_headroom_mv | 221.84 | comparator_headroom: met (at least 100) | 12 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/ff_1v62_70c/comparator_vavg_0.4` |
| comparator | ramp | sf_1v62_0c | vavg=0.1 | trip_fall_mv | 74.793 | trip_fall: met (at least 40, at most 100) | 10 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.1` |
| comparator | ramp | sf_1v62_0c | vavg=0.1 | hyst_mv | 37.598 | hysteresis: met (at least 15, at most 45) | 10 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.1` |
| comparator | ramp | sf_1v62_0c | vavg=0.9 | trip_fall_mv | 76.74 | trip_fall: met (at least 40, at most 100) | 10 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.9` |
| comparator | ramp | sf_1v62_0c | vavg=0.9 | hyst_mv | 39.359 | hysteresis: met (at least 15, at most 45) | 10 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.9` |
| comparator | comparator | sf_1v62_0c | vavg=0.4 | delay_fall_us | 1.0323 | none | 11 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_0c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_0c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_0c | vavg=0.4 | delay_rise_us | 1.0827 | none | 11 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_0c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_0c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_0c | vavg=0.4 | delay_skew_us | 0.05041 | comparator_skew: met (at most 0.3) | 11 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_0c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_0c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_0c | vavg=0.4 | inp_headroom_mv | 550.84 | comparator_headroom: met (at least 100) | 11 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_0c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_0c/comparator_vavg_0.4` |
| comparator | ramp | sf_1v62_70c | vavg=0.1 | trip_fall_mv | 82.613 | trip_fall: met (at least 40, at most 100) | 9 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.1` |
| comparator | ramp | sf_1v62_70c | vavg=0.1 | hyst_mv | 39.833 | hysteresis: met (at least 15, at most 45) | 9 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.1` |
| comparator | ramp | sf_1v62_70c | vavg=0.9 | trip_fall_mv | 85.65 | trip_fall: met (at least 40, at most 100) | 11 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.9` |
| comparator | ramp | sf_1v62_70c | vavg=0.9 | hyst_mv | 41.823 | hysteresis: met (at least 15, at most 45) | 11 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.9` |
| comparator | comparator | sf_1v62_70c | vavg=0.4 | delay_fall_us | 0.86785 | none | 12 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_70c | vavg=0.4 | delay_rise_us | 0.90578 | none | 12 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_70c | vavg=0.4 | delay_skew_us | 0.03793 | comparator_skew: met (at most 0.3) | 12 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_70c/comparator_vavg_0.4` |
| comparator | comparator | sf_1v62_70c | vavg=0.4 | inp_headroom_mv | 415.97 | comparator_headroom: met (at least 100) | 12 | `signoff sim signoff/regenslicer.toml comparator --corner sf_1v62_70c --at vavg=0.4 -j 1 --out build/crossings/sf_1v62_70c/comparator_vavg_0.4` |
| comparator | ramp | ff_1v98_0c | vavg=0.1 | trip_fall_mv | 74.289 | trip_fall: met (at least 40, at most 100) | 8 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.1` |
| comparator | ramp | ff_1v98_0c | vavg=0.1 | hyst_mv | 34.64 | hysteresis: met (at least 15, at most 45) | 8 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.1` |
| comparator | ramp | ff_1v98_0c | vavg=0.9 | trip_fall_mv | 75.591 | trip_fall: met (at least 40, at most 100) | 8 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.9` |
| comparator | ramp | ff_1v98_0c | vavg=0.9 | hyst_mv | 35.659 | hysteresis: met (at least 15, at most 45) | 8 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.9` |
| comparator | comparator | ff_1v98_0c | vavg=0.4 | delay_fall_us | 0.78428 | none | 11 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_0c --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_0c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_0c | vavg=0.4 | delay_rise_us | 0.83147 | none | 11 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_0c --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_0c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_0c | vavg=0.4 | delay_skew_us | 0.04719 | comparator_skew: met (at most 0.3) | 11 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_0c --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_0c/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_0c | vavg=0.4 | inp_headroom_mv | 400.77 | comparator_headroom: met (at least 100) | 11 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_0c --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_0c/comparator_vavg_0.4` |
| comparator | ramp | ss_1v62_0c_rc_low | vavg=0.1 | trip_fall_mv | 75.792 | trip_fall: met (at least 40, at most 100) | 11 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.1 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.1` |
| comparator | ramp | ss_1v62_0c_rc_low | vavg=0.1 | hyst_mv | 35.863 | hysteresis: met (at least 15, at most 45) | 11 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.1 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.1` |
| comparator | ramp | ss_1v62_0c_rc_low | vavg=0.9 | trip_fall_mv | 77.729 | trip_fall: met (at least 40, at most 100) | 9 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.9 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.9` |
| comparator | ramp | ss_1v62_0c_rc_low | vavg=0.9 | hyst_mv | 37.473 | hysteresis: met (at least 15, at most 45) | 9 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.9 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.9` |
| comparator | comparator | ss_1v62_0c_rc_low | vavg=0.4 | delay_fall_us | 0.86738 | none | 13 | `signoff sim signoff/regenslicer.toml comparator --corner ss_1v62_0c_rc_low --at vavg=0.4 -j 1 --out build/crossings/ss_1v62_0c_rc_low/comparator_vavg_0.4` |
| comparator | comparator | ss_1v62_0c_rc_low | vavg=0.4 | delay_rise_us | 0.91026 | none | 13 | `signoff sim signoff/regenslicer.toml comparator --corner ss_1v62_0c_rc_low --at vavg=0.4 -j 1 --out build/crossings/ss_1v62_0c_rc_low/comparator_vavg_0.4` |
| comparator | comparator | ss_1v62_0c_rc_low | vavg=0.4 | delay_skew_us | 0.04288 | comparator_skew: met (at most 0.3) | 13 | `signoff sim signoff/regenslicer.toml comparator --corner ss_1v62_0c_rc_low --at vavg=0.4 -j 1 --out build/crossings/ss_1v62_0c_rc_low/comparator_vavg_0.4` |
| comparator | comparator | ss_1v62_0c_rc_low | vavg=0.4 | inp_headroom_mv | 511.93 | comparator_headroom: met (at least 100) | 13 | `signoff sim signoff/regenslicer.toml comparator --corner ss_1v62_0c_rc_low --at vavg=0.4 -j 1 --out build/crossings/ss_1v62_0c_rc_low/comparator_vavg_0.4` |
| comparator | ramp | ff_1v98_70c_rc_high | vavg=0.1 | trip_fall_mv | 76.359 | trip_fall: met (at least 40, at most 100) | 8 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.1` |
| comparator | ramp | ff_1v98_70c_rc_high | vavg=0.1 | hyst_mv | 27.807 | hysteresis: met (at least 15, at most 45) | 8 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.1` |
| comparator | ramp | ff_1v98_70c_rc_high | vavg=0.9 | trip_fall_mv | 78.204 | trip_fall: met (at least 40, at most 100) | 7 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.9` |
| comparator | ramp | ff_1v98_70c_rc_high | vavg=0.9 | hyst_mv | 28.696 | hysteresis: met (at least 15, at most 45) | 7 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.9` |
| comparator | comparator | ff_1v98_70c_rc_high | vavg=0.4 | delay_fall_us | 0.70952 | none | 9 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_70c_rc_high --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_70c_rc_high/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_70c_rc_high | vavg=0.4 | delay_rise_us | 0.74022 | none | 9 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_70c_rc_high --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_70c_rc_high/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_70c_rc_high | vavg=0.4 | delay_skew_us | 0.0307 | comparator_skew: met (at most 0.3) | 9 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_70c_rc_high --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_70c_rc_high/comparator_vavg_0.4` |
| comparator | comparator | ff_1v98_70c_rc_high | vavg=0.4 | inp_headroom_mv | 264.87 | comparator_headroom: met (at least 100) | 9 | `signoff sim signoff/regenslicer.toml comparator --corner ff_1v98_70c_rc_high --at vavg=0.4 -j 1 --out build/crossings/ff_1v98_70c_rc_high/comparator_vavg_0.4` |
| beta reference | startup | ff_1v62_70c | bench's own | settle_us | 0.015 | startup: met (at most 50) | 10 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/startup` |
| beta reference | startup | ff_1v62_70c | bench's own | iref_na | 105.39 | reference_current: met (at least 60, at most 160) | 10 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v62_70c -j 1 --out build/crossings/ff_1v62_70c/startup` |
| beta reference | startup | sf_1v62_0c | bench's own | settle_us | 5.3893 | startup: met (at most 50) | 12 | `signoff sim signoff/regenslicer.toml startup --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/startup` |
| beta reference | startup | sf_1v62_0c | bench's own | iref_na | 91.23 | reference_current: met (at least 60, at most 160) | 12 | `signoff sim signoff/regenslicer.toml startup --corner sf_1v62_0c -j 1 --out build/crossings/sf_1v62_0c/startup` |
| beta reference | startup | sf_1v62_70c | bench's own | settle_us | 1.225 | startup: met (at most 50) | 10 | `signoff sim signoff/regenslicer.toml startup --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/startup` |
| beta reference | startup | sf_1v62_70c | bench's own | iref_na | 108.78 | reference_current: met (at least 60, at most 160) | 10 | `signoff sim signoff/regenslicer.toml startup --corner sf_1v62_70c -j 1 --out build/crossings/sf_1v62_70c/startup` |
| beta reference | startup | ff_1v98_0c | bench's own | settle_us | 0.325 | startup: met (at most 50) | 12 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/startup` |
| beta reference | startup | ff_1v98_0c | bench's own | iref_na | 91.877 | reference_current: met (at least 60, at most 160) | 12 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v98_0c -j 1 --out build/crossings/ff_1v98_0c/startup` |
| beta reference | startup | ss_1v62_0c_rc_low | bench's own | settle_us | 4.575 | startup: met (at most 50) | 12 | `signoff sim signoff/regenslicer.toml startup --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/startup` |
| beta reference | startup | ss_1v62_0c_rc_low | bench's own | iref_na | 111.58 | reference_current: met (at least 60, at most 160) | 12 | `signoff sim signoff/regenslicer.toml startup --corner ss_1v62_0c_rc_low -j 1 --out build/crossings/ss_1v62_0c_rc_low/startup` |
| beta reference | startup | ff_1v98_70c_rc_high | bench's own | settle_us | 0.225 | startup: met (at most 50) | 9 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/startup` |
| beta reference | startup | ff_1v98_70c_rc_high | bench's own | iref_na | 98.092 | reference_current: met (at least 60, at most 160) | 9 | `signoff sim signoff/regenslicer.toml startup --corner ff_1v98_70c_rc_high -j 1 --out build/crossings/ff_1v98_70c_rc_high/startup` |
| test multiplexer | ramp | ff_1v62_70c | vavg=0.1 | trip_fall_v | 0.022184 | none | 9 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v62_70c | vavg=0.1 | trip_rise_v | 0.050296 | none | 9 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v62_70c | vavg=0.9 | trip_fall_v | 0.81983 | none | 8 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v62_70c | vavg=0.9 | trip_rise_v | 0.84907 | none | 8 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/ff_1v62_70c/ramp_vavg_0.9` |
| test multiplexer | ramp | sf_1v62_0c | vavg=0.1 | trip_fall_v | 0.025207 | none | 10 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.1` |
| test multiplexer | ramp | sf_1v62_0c | vavg=0.1 | trip_rise_v | 0.062806 | none | 10 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.1` |
| test multiplexer | ramp | sf_1v62_0c | vavg=0.9 | trip_fall_v | 0.82326 | none | 10 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.9` |
| test multiplexer | ramp | sf_1v62_0c | vavg=0.9 | trip_rise_v | 0.86262 | none | 10 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_0c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_0c/ramp_vavg_0.9` |
| test multiplexer | ramp | sf_1v62_70c | vavg=0.1 | trip_fall_v | 0.017387 | none | 9 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.1` |
| test multiplexer | ramp | sf_1v62_70c | vavg=0.1 | trip_rise_v | 0.05722 | none | 9 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.1 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.1` |
| test multiplexer | ramp | sf_1v62_70c | vavg=0.9 | trip_fall_v | 0.81435 | none | 11 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.9` |
| test multiplexer | ramp | sf_1v62_70c | vavg=0.9 | trip_rise_v | 0.85617 | none | 11 | `signoff sim signoff/regenslicer.toml ramp --corner sf_1v62_70c --at vavg=0.9 -j 1 --out build/crossings/sf_1v62_70c/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v98_0c | vavg=0.1 | trip_fall_v | 0.025711 | none | 8 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v98_0c | vavg=0.1 | trip_rise_v | 0.06035 | none | 8 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v98_0c | vavg=0.9 | trip_fall_v | 0.82441 | none | 8 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v98_0c | vavg=0.9 | trip_rise_v | 0.86007 | none | 8 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_0c --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_0c/ramp_vavg_0.9` |
| test multiplexer | ramp | ss_1v62_0c_rc_low | vavg=0.1 | trip_fall_v | 0.024208 | none | 11 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.1 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.1` |
| test multiplexer | ramp | ss_1v62_0c_rc_low | vavg=0.1 | trip_rise_v | 0.060071 | none | 11 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.1 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.1` |
| test multiplexer | ramp | ss_1v62_0c_rc_low | vavg=0.9 | trip_fall_v | 0.82227 | none | 9 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.9 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.9` |
| test multiplexer | ramp | ss_1v62_0c_rc_low | vavg=0.9 | trip_rise_v | 0.85974 | none | 9 | `signoff sim signoff/regenslicer.toml ramp --corner ss_1v62_0c_rc_low --at vavg=0.9 -j 1 --out build/crossings/ss_1v62_0c_rc_low/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v98_70c_rc_high | vavg=0.1 | trip_fall_v | 0.023641 | none | 8 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v98_70c_rc_high | vavg=0.1 | trip_rise_v | 0.051448 | none | 8 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.1 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.1` |
| test multiplexer | ramp | ff_1v98_70c_rc_high | vavg=0.9 | trip_fall_v | 0.8218 | none | 7 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.9` |
| test multiplexer | ramp | ff_1v98_70c_rc_high | vavg=0.9 | trip_rise_v | 0.85049 | none | 7 | `signoff sim signoff/regenslicer.toml ramp --corner ff_1v98_70c_rc_high --at vavg=0.9 -j 1 --out build/crossings/ff_1v98_70c_rc_high/ramp_vavg_0.9` |
| whole macro | pattern | ff_1v62_70c | amp=0.5, depth=0.3 | notches | 5 | none | 164 | `signoff sim signoff/regenslicer.toml pattern --corner ff_1v62_70c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ff_1v62_70c/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | ff_1v62_70c | amp=0.5, depth=0.3 | missed | 0 | none | 164 | `signoff sim signoff/regenslicer.toml pattern --corner ff_1v62_70c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ff_1v62_70c/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | ff_1v62_70c | amp=0.5, depth=0.3 | extra | 0 | none | 164 | `signoff sim signoff/regenslicer.toml pattern --corner ff_1v62_70c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ff_1v62_70c/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | ff_1v62_70c | amp=0.5, depth=0.3 | bit_errors | 0 | function_tt: met (at most 0); pattern_weak: met (at most 0) | 164 | `signoff sim signoff/regenslicer.toml pattern --corner ff_1v62_70c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ff_1v62_70c/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | ff_1v62_70c | amp=0.5, depth=0.3 | rf_peak_mv | 500.48 | none | 164 | `signoff sim signoff/regenslicer.toml pattern --corner ff_1v62_70c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ff_1v62_70c/pattern_amp_0.5_depth_0.3` |
| whole macro | notch | ff_1v62_70c | amp=0.7, depth=1.0 | notch_pulses | 1 | none | 104 | `signoff sim signoff/regenslicer.toml notch --corner ff_1v62_70c --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/ff_1v62_70c/notch_amp_0.7_depth_1.0` |
| whole macro | notch | ff_1v62_70c | amp=0.7, depth=1.0 | pulse_count | 1 | short_notch: met (at least 1, at most 1) | 104 | `signoff sim signoff/regenslicer.toml notch --corner ff_1v62_70c --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/ff_1v62_70c/notch_amp_0.7_depth_1.0` |
| whole macro | notch | ff_1v62_70c | amp=0.7, depth=1.0 | width_us | 3.2965 | short_notch_width: met (at least 1, at most 3); pulse_width: met (at least 2, at most 4) | 104 | `signoff sim signoff/regenslicer.toml notch --corner ff_1v62_70c --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/ff_1v62_70c/notch_amp_0.7_depth_1.0` |
| whole macro | notch | ff_1v62_70c | amp=0.7, depth=1.0 | rf_peak_mv | 700.7 | carrier_strong: met (at least 686, at most 714) | 104 | `signoff sim signoff/regenslicer.toml notch --corner ff_1v62_70c --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/ff_1v62_70c/notch_amp_0.7_depth_1.0` |
| whole macro | pattern | sf_1v62_0c | amp=0.5, depth=0.3 | notches | 5 | none | 197 | `signoff sim signoff/regenslicer.toml pattern --corner sf_1v62_0c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/sf_1v62_0c/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | sf_1v62_0c | amp=0.5, depth=0.3 | missed | 0 | none | 197 | `signoff sim signoff/regenslicer.toml pattern --corner sf_1v62_0c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/sf_1v62_0c/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | sf_1v62_0c | amp=0.5, depth=0.3 | extra | 0 | none | 197 | `signoff sim signoff/regenslicer.toml pattern --corner sf_1v62_0c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/sf_1v62_0c/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | sf_1v62_0c | amp=0.5, depth=0.3 | bit_errors | 0 | function_tt: met (at most 0); pattern_weak: met (at most 0) | 197 | `signoff sim signoff/regenslicer.toml pattern --corner sf_1v62_0c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/sf_1v62_0c/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | sf_1v62_0c | amp=0.5, depth=0.3 | rf_peak_mv | 500.5 | none | 197 | `signoff sim signoff/regenslicer.toml pattern --corner sf_1v62_0c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/sf_1v62_0c/pattern_amp_0.5_depth_0.3` |
| whole macro | notch | sf_1v62_0c | amp=0.7, depth=1.0 | notch_pulses | 1 | none | 124 | `signoff sim signoff/regenslicer.toml notch --corner sf_1v62_0c --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/sf_1v62_0c/notch_amp_0.7_depth_1.0` |
| whole macro | notch | sf_1v62_0c | amp=0.7, depth=1.0 | pulse_count | 1 | short_notch: met (at least 1, at most 1) | 124 | `signoff sim signoff/regenslicer.toml notch --corner sf_1v62_0c --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/sf_1v62_0c/notch_amp_0.7_depth_1.0` |
| whole macro | notch | sf_1v62_0c | amp=0.7, depth=1.0 | width_us | 3.4433 | short_notch_width: met (at least 1, at most 3); pulse_width: met (at least 2, at most 4) | 124 | `signoff sim signoff/regenslicer.toml notch --corner sf_1v62_0c --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/sf_1v62_0c/notch_amp_0.7_depth_1.0` |
| whole macro | notch | sf_1v62_0c | amp=0.7, depth=1.0 | rf_peak_mv | 700.75 | carrier_strong: met (at least 686, at most 714) | 124 | `signoff sim signoff/regenslicer.toml notch --corner sf_1v62_0c --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/sf_1v62_0c/notch_amp_0.7_depth_1.0` |
| whole macro | pattern | sf_1v62_70c | amp=0.5, depth=0.3 | notches | 5 | none | 176 | `signoff sim signoff/regenslicer.toml pattern --corner sf_1v62_70c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/sf_1v62_70c/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | sf_1v62_70c | amp=0.5, depth=0.3 | missed | 0 | none | 176 | `signoff sim signoff/regenslicer.toml pattern --corner sf_1v62_70c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/sf_1v62_70c/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | sf_1v62_70c | amp=0.5, depth=0.3 | extra | 0 | none | 176 | `signoff sim signoff/regenslicer.toml pattern --corner sf_1v62_70c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/sf_1v62_70c/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | sf_1v62_70c | amp=0.5, depth=0.3 | bit_errors | 0 | function_tt: met (at most 0); pattern_weak: met (at most 0) | 176 | `signoff sim signoff/regenslicer.toml pattern --corner sf_1v62_70c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/sf_1v62_70c/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | sf_1v62_70c | amp=0.5, depth=0.3 | rf_peak_mv | 500.47 | none | 176 | `signoff sim signoff/regenslicer.toml pattern --corner sf_1v62_70c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/sf_1v62_70c/pattern_amp_0.5_depth_0.3` |
| whole macro | notch | sf_1v62_70c | amp=0.7, depth=1.0 | notch_pulses | 1 | none | 101 | `signoff sim signoff/regenslicer.toml notch --corner sf_1v62_70c --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/sf_1v62_70c/notch_amp_0.7_depth_1.0` |
| whole macro | notch | sf_1v62_70c | amp=0.7, depth=1.0 | pulse_count | 1 | short_notch: met (at least 1, at most 1) | 101 | `signoff sim signoff/regenslicer.toml notch --corner sf_1v62_70c --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/sf_1v62_70c/notch_amp_0.7_depth_1.0` |
| whole macro | notch | sf_1v62_70c | amp=0.7, depth=1.0 | width_us | 3.4602 | short_notch_width: met (at least 1, at most 3); pulse_width: met (at least 2, at most 4) | 101 | `signoff sim signoff/regenslicer.toml notch --corner sf_1v62_70c --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/sf_1v62_70c/notch_amp_0.7_depth_1.0` |
| whole macro | notch | sf_1v62_70c | amp=0.7, depth=1.0 | rf_peak_mv | 700.7 | carrier_strong: met (at least 686, at most 714) | 101 | `signoff sim signoff/regenslicer.toml notch --corner sf_1v62_70c --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/sf_1v62_70c/notch_amp_0.7_depth_1.0` |
| whole macro | pattern | ff_1v98_0c | amp=0.5, depth=0.3 | notches | 5 | none | 172 | `signoff sim signoff/regenslicer.toml pattern --corner ff_1v98_0c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ff_1v98_0c/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | ff_1v98_0c | amp=0.5, depth=0.3 | missed | 0 | none | 172 | `signoff sim signoff/regenslicer.toml pattern --corner ff_1v98_0c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ff_1v98_0c/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | ff_1v98_0c | amp=0.5, depth=0.3 | extra | 0 | none | 172 | `signoff sim signoff/regenslicer.toml pattern --corner ff_1v98_0c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ff_1v98_0c/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | ff_1v98_0c | amp=0.5, depth=0.3 | bit_errors | 0 | function_tt: met (at most 0); pattern_weak: met (at most 0) | 172 | `signoff sim signoff/regenslicer.toml pattern --corner ff_1v98_0c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ff_1v98_0c/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | ff_1v98_0c | amp=0.5, depth=0.3 | rf_peak_mv | 500.5 | none | 172 | `signoff sim signoff/regenslicer.toml pattern --corner ff_1v98_0c --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ff_1v98_0c/pattern_amp_0.5_depth_0.3` |
| whole macro | notch | ff_1v98_0c | amp=0.7, depth=1.0 | notch_pulses | 1 | none | 106 | `signoff sim signoff/regenslicer.toml notch --corner ff_1v98_0c --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/ff_1v98_0c/notch_amp_0.7_depth_1.0` |
| whole macro | notch | ff_1v98_0c | amp=0.7, depth=1.0 | pulse_count | 1 | short_notch: met (at least 1, at most 1) | 106 | `signoff sim signoff/regenslicer.toml notch --corner ff_1v98_0c --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/ff_1v98_0c/notch_amp_0.7_depth_1.0` |
| whole macro | notch | ff_1v98_0c | amp=0.7, depth=1.0 | width_us | 3.3265 | short_notch_width: met (at least 1, at most 3); pulse_width: met (at least 2, at most 4) | 106 | `signoff sim signoff/regenslicer.toml notch --corner ff_1v98_0c --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/ff_1v98_0c/notch_amp_0.7_depth_1.0` |
| whole macro | notch | ff_1v98_0c | amp=0.7, depth=1.0 | rf_peak_mv | 700.75 | carrier_strong: met (at least 686, at most 714) | 106 | `signoff sim signoff/regenslicer.toml notch --corner ff_1v98_0c --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/ff_1v98_0c/notch_amp_0.7_depth_1.0` |
| whole macro | pattern | ss_1v62_0c_rc_low | amp=0.5, depth=0.3 | notches | FAILED: ngspice: Error: the preset of avg is not believable: env 133.833 mV avg 491.219 mV pbias 1.05665 mV off the pre-run; see build/crossings/ss_1v62_0c_rc_low/pattern_amp_0.5_depth_0.3/spec/pattern/ss_1v62_0c_rc_low_amp_0.5_depth_0.3/run.log | none | 33 | `signoff sim signoff/regenslicer.toml pattern --corner ss_1v62_0c_rc_low --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ss_1v62_0c_rc_low/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | ss_1v62_0c_rc_low | amp=0.5, depth=0.3 | missed | FAILED: ngspice: Error: the preset of avg is not believable: env 133.833 mV avg 491.219 mV pbias 1.05665 mV off the pre-run; see build/crossings/ss_1v62_0c_rc_low/pattern_amp_0.5_depth_0.3/spec/pattern/ss_1v62_0c_rc_low_amp_0.5_depth_0.3/run.log | none | 33 | `signoff sim signoff/regenslicer.toml pattern --corner ss_1v62_0c_rc_low --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ss_1v62_0c_rc_low/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | ss_1v62_0c_rc_low | amp=0.5, depth=0.3 | extra | FAILED: ngspice: Error: the preset of avg is not believable: env 133.833 mV avg 491.219 mV pbias 1.05665 mV off the pre-run; see build/crossings/ss_1v62_0c_rc_low/pattern_amp_0.5_depth_0.3/spec/pattern/ss_1v62_0c_rc_low_amp_0.5_depth_0.3/run.log | none | 33 | `signoff sim signoff/regenslicer.toml pattern --corner ss_1v62_0c_rc_low --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ss_1v62_0c_rc_low/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | ss_1v62_0c_rc_low | amp=0.5, depth=0.3 | bit_errors | FAILED: ngspice: Error: the preset of avg is not believable: env 133.833 mV avg 491.219 mV pbias 1.05665 mV off the pre-run; see build/crossings/ss_1v62_0c_rc_low/pattern_amp_0.5_depth_0.3/spec/pattern/ss_1v62_0c_rc_low_amp_0.5_depth_0.3/run.log | function_tt: not judged; pattern_weak: not judged | 33 | `signoff sim signoff/regenslicer.toml pattern --corner ss_1v62_0c_rc_low --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ss_1v62_0c_rc_low/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | ss_1v62_0c_rc_low | amp=0.5, depth=0.3 | rf_peak_mv | FAILED: ngspice: Error: the preset of avg is not believable: env 133.833 mV avg 491.219 mV pbias 1.05665 mV off the pre-run; see build/crossings/ss_1v62_0c_rc_low/pattern_amp_0.5_depth_0.3/spec/pattern/ss_1v62_0c_rc_low_amp_0.5_depth_0.3/run.log | none | 33 | `signoff sim signoff/regenslicer.toml pattern --corner ss_1v62_0c_rc_low --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ss_1v62_0c_rc_low/pattern_amp_0.5_depth_0.3` |
| whole macro | notch | ss_1v62_0c_rc_low | amp=0.7, depth=1.0 | notch_pulses | 1 | none | 104 | `signoff sim signoff/regenslicer.toml notch --corner ss_1v62_0c_rc_low --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/ss_1v62_0c_rc_low/notch_amp_0.7_depth_1.0` |
| whole macro | notch | ss_1v62_0c_rc_low | amp=0.7, depth=1.0 | pulse_count | 1 | short_notch: met (at least 1, at most 1) | 104 | `signoff sim signoff/regenslicer.toml notch --corner ss_1v62_0c_rc_low --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/ss_1v62_0c_rc_low/notch_amp_0.7_depth_1.0` |
| whole macro | notch | ss_1v62_0c_rc_low | amp=0.7, depth=1.0 | width_us | 3.5686 | short_notch_width: met (at least 1, at most 3); pulse_width: met (at least 2, at most 4) | 104 | `signoff sim signoff/regenslicer.toml notch --corner ss_1v62_0c_rc_low --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/ss_1v62_0c_rc_low/notch_amp_0.7_depth_1.0` |
| whole macro | notch | ss_1v62_0c_rc_low | amp=0.7, depth=1.0 | rf_peak_mv | 700.73 | carrier_strong: met (at least 686, at most 714) | 104 | `signoff sim signoff/regenslicer.toml notch --corner ss_1v62_0c_rc_low --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/ss_1v62_0c_rc_low/notch_amp_0.7_depth_1.0` |
| whole macro | pattern | ff_1v98_70c_rc_high | amp=0.5, depth=0.3 | notches | 5 | none | 191 | `signoff sim signoff/regenslicer.toml pattern --corner ff_1v98_70c_rc_high --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ff_1v98_70c_rc_high/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | ff_1v98_70c_rc_high | amp=0.5, depth=0.3 | missed | 0 | none | 191 | `signoff sim signoff/regenslicer.toml pattern --corner ff_1v98_70c_rc_high --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ff_1v98_70c_rc_high/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | ff_1v98_70c_rc_high | amp=0.5, depth=0.3 | extra | 0 | none | 191 | `signoff sim signoff/regenslicer.toml pattern --corner ff_1v98_70c_rc_high --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ff_1v98_70c_rc_high/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | ff_1v98_70c_rc_high | amp=0.5, depth=0.3 | bit_errors | 0 | function_tt: met (at most 0); pattern_weak: met (at most 0) | 191 | `signoff sim signoff/regenslicer.toml pattern --corner ff_1v98_70c_rc_high --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ff_1v98_70c_rc_high/pattern_amp_0.5_depth_0.3` |
| whole macro | pattern | ff_1v98_70c_rc_high | amp=0.5, depth=0.3 | rf_peak_mv | 500.49 | none | 191 | `signoff sim signoff/regenslicer.toml pattern --corner ff_1v98_70c_rc_high --at amp=0.5 --at depth=0.3 -j 1 --out build/crossings/ff_1v98_70c_rc_high/pattern_amp_0.5_depth_0.3` |
| whole macro | notch | ff_1v98_70c_rc_high | amp=0.7, depth=1.0 | notch_pulses | 1 | none | 106 | `signoff sim signoff/regenslicer.toml notch --corner ff_1v98_70c_rc_high --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/ff_1v98_70c_rc_high/notch_amp_0.7_depth_1.0` |
| whole macro | notch | ff_1v98_70c_rc_high | amp=0.7, depth=1.0 | pulse_count | 1 | short_notch: met (at least 1, at most 1) | 106 | `signoff sim signoff/regenslicer.toml notch --corner ff_1v98_70c_rc_high --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/ff_1v98_70c_rc_high/notch_amp_0.7_depth_1.0` |
| whole macro | notch | ff_1v98_70c_rc_high | amp=0.7, depth=1.0 | width_us | 3.2032 | short_notch_width: met (at least 1, at most 3); pulse_width: met (at least 2, at most 4) | 106 | `signoff sim signoff/regenslicer.toml notch --corner ff_1v98_70c_rc_high --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/ff_1v98_70c_rc_high/notch_amp_0.7_depth_1.0` |
| whole macro | notch | ff_1v98_70c_rc_high | amp=0.7, depth=1.0 | rf_peak_mv | 700.66 | carrier_strong: met (at least 686, at most 714) | 106 | `signoff sim signoff/regenslicer.toml notch --corner ff_1v98_70c_rc_high --at amp=0.7 --at depth=1.0 -j 1 --out build/crossings/ff_1v98_70c_rc_high/notch_amp_0.7_depth_1.0` |

228 figures were asked for, 5 could not be produced and 5 missed or had no verdict on their locked row. The 54 runs took 19.7 minutes of wall time.
