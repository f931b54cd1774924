# Offset sigma, attempt 3: latch units of 0.42 x 4 um

As attempt 1, with latch and output-stage units of 0.42 x 4 um. The ring of the latch's n-well had to
grow with the wider latch rows, which first gave 15 Magic DRC errors (n-tap to p-diffusion spacing).

    signoff sim signoff/regenslicer.toml offset --corner tt --schematic -j 2
    signoff sim signoff/regenslicer.toml offset --corner tt -j 3
    signoff sim signoff/regenslicer.toml ramp --corner tt,ss_cold,ff_hot,fs_cold,fs_hot -j 3
    signoff sim signoff/regenslicer.toml notch --corner tt,ss_cold,ff_hot,fs_cold,fs_hot -j 4
    signoff sim signoff/regenslicer.toml idle --corner tt --at amp=0.5

| Figure | Value |
|---|---|
| offset sigma, schematic, 30 samples at tt | 3.22 mV |
| offset sigma, comparator extracted, 30 samples at tt | 3.42 mV |
| delay at 20 mV of overdrive, tt, vavg 0.4, schematic | 1.158 us falling, 1.213 us rising (0.42 x 2 um units: 0.852, 0.897) |
| trip_fall, five corners, extracted | 80.9 to 93.5 mV |
| hysteresis, five corners, extracted | 39.9 to 42.3 mV |
| 3 us notch, pulse width, comparator extracted, other blocks on the schematic | 2.30 to 3.87 us |
| supply power at tt, idle bench, 0.5 V peak | 1.146 uW |

The same units with seven tail units gave 3.23 mV on the schematic but a falling delay of 1.353 us at
tt. This latch is slower than that of attempt 2, whose pattern already missed a notch at the cold
corners, and its short pulse end (2.30 us) is below attempt 2's, so the pattern was not run with it.
