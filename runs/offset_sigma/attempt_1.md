# Offset sigma, attempt 1: latch units of 0.42 x 3 um, nine tail and sink units a side

The drawn comparator with latch units of 0.42 x 2 um, seven tail units and seven sink units a side gave
a falling-trip sigma of 5.29 mV extracted (4.44 mV on the schematic) against the 4 mV of offset_sigma.
This attempt lengthened every latch unit and the two output-stage units to 3 um and added two tail units
and two sink units a side, keeping the half-width unit on foldr. The layout script placed the same
arrays with the longer units (11 tail and bias units in the tail row, 22 places in the sink column).

    signoff sim signoff/regenslicer.toml offset --corner tt --schematic -j 2
    signoff sim signoff/regenslicer.toml offset --corner tt -j 3
    signoff sim signoff/regenslicer.toml comparator --corner ss_cold --at vavg=0.1
    signoff sim signoff/regenslicer.toml pattern --corner ss_cold,fs_cold --at amp=0.5 --at depth=0.3 -j 2
    signoff sim signoff/regenslicer.toml notch --corner ff_hot --at amp=0.7 --at depth=1.0
    signoff sim signoff/regenslicer.toml notch --corner ss_cold --at amp=0.5 --at depth=0.3

| Figure | Value |
|---|---|
| offset sigma, schematic, 30 samples at tt | 3.52 mV |
| offset sigma, comparator extracted, 30 samples at tt | 4.08 mV |
| delay at 20 mV of overdrive, ss_cold, vavg 0.1, extracted | 1.885 us falling, 1.933 us rising (drawn comparator of 0.42 x 2 um units: 1.814, 1.857) |
| trip_fall and hysteresis, ss_cold, vavg 0.1, extracted | 79.6 mV and 37.8 mV (0.42 x 2 um units: 75.4 and 35.7) |
| pattern at 0.5 V peak and 30% depth, bit errors | 1 at ss_cold, 0 at fs_cold |
| 3 us notch, pulse width | 2.33 us at ss_cold (0.5 V, 30%), 3.70 us at ff_hot (0.7 V, 100%) |

The last three rows were run with the other four blocks drawn and extracted. The sigma misses the budget,
and the pattern at ss_cold misses its 2 us notch.
