# Crossings of the uplink

The uplink bench, which gives clock_start, was run once at 0.5 V peak at each of the six crossings of
runs/crossings.md, on commit 57e17c9, in a scratch clone whose copy of signoff/regenslicer.limits.toml had
the crossings' corners added by `regenslicer.crossings.corner_entries()`, after `make layout` and
`make flow`. The six runs ran side by side, one core each, with nothing else running. The receiver is the
flat extraction of the whole drawn macro, and load_modulator's blocks are on their schematics with the
logic in Icarus through d_cosim, as in the sign-off.

    signoff sim signoff/regenslicer.toml uplink --corner CROSSING --at amp=0.5 -j 1 --out build/crossings/CROSSING/uplink_amp_0.5

| Crossing | bit_errors | weakest bit's swing (%) | clock_start_us | clock_duty_pct | power, no logic (uW) | after_answer_errors | dout pulses in the answer |
|---|---|---|---|---|---|---|---|
| ff_1v62_70c | 0 | 8.71 | 0.250 | 51.7 | 3.24 | 0 | 0 |
| sf_1v62_0c | 0 | 8.80 | 0.177 | 60.3 | 2.35 | 0 | 0 |
| sf_1v62_70c | 0 | 8.76 | 0.178 | 59.2 | 2.58 | 0 | 0 |
| ff_1v98_0c | 0 | 8.70 | 0.248 | 57.2 | 6.43 | 0 | 0 |
| ss_1v62_0c_rc_low | 0 | 7.55 | 0.176 | 55.7 | 2.48 | 0 | 0 |
| ff_1v98_70c_rc_high | 0 | 9.99 | 0.323 | 56.1 | 7.38 | 0 | 0 |

Every crossing decodes the answer with no error, starts its clock within 0.33 us of tx_en against 2 us,
keeps the duty cycle inside 35 to 65% and recovers the reader's notch after the answer. The highest duty
cycle, 60.3%, is at the sf crossing at 0 C, where the slow pfets put the slicer's trip point low. At the
crossing of slow transistors with low passives the uplink's preset converged, unlike the pattern bench's
preset listed in runs/crossings.md.
