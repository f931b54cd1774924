# Short notch, attempt 4: 3 : 4 low-threshold latch of l = 3 um, nine tail units, sinks 9 and 10

The latch of attempt 3 at l = 3 um, three diode and four cross-coupled units a side, with two more tail
units (nine) and the sinks set by whole units: nine on foldl and a sink imbalance of one to one and a
half units on foldr. The first six rows ran on the stand-in of attempt 1, ramp at vavg 0.4 V.

| Variant | Hysteresis (mV) | trip_fall (mV) | 2 us notch, ss_cold | 2 us notch, fs_cold | 3 us notch, ff_hot |
|---|---|---|---|---|---|
| sinks 9 and 11 | 22.1 to 41.5 | 63.7 to 68.0 | 2.19 us | 2.06 us | 3.97 us |
| sinks 9 and 10.5 | 20.7 to 39.4 | 69.3 to 72.2 | 1.81 us | 1.76 us | 3.75 us |
| sinks 9 and 10.5, l = 4 um | 22.9 to 40.5 | 70.3 to 73.1 | 1.87 us | 1.80 us | 3.83 us |
| sinks 9 and 11, l = 2 um | 18.4 to 40.2 | 61.9 to 67.2 | 2.10 us | 1.99 us | 3.86 us |
| seven tail units, sinks 7 and 8.5 | 21.1 to 41.7 | 63.0 to 66.6 | 2.40 us | 2.13 us | 4.09 us |
| sinks 9 and 10 | 19.6 to 37.1 | 74.7 to 78.5 | 1.44 us | 1.53 us | 3.51 us |

Sinks of 9 and 10 split the margin between the lone 2 us notch at 0 C and the deep 3 us notch at ff_hot,
and were drawn. With the comparator drawn and extracted, and the other four blocks extracted, in a copy
of the working tree:

    signoff sim signoff/regenslicer.toml notch --corner tt,ss_cold,ff_hot,fs_cold,fs_hot --at amp=0.5,0.6,0.7 --at depth=0.3,1.0 --at width=2 -j 8
    signoff sim signoff/regenslicer.toml notch --corner tt,ss_cold,ff_hot,fs_cold,fs_hot --at amp=0.5,0.7 --at depth=0.3,1.0 -j 8
    signoff sim signoff/regenslicer.toml ramp --corner tt,ss_cold,ff_hot,fs_cold,fs_hot --at vavg=0.1,0.4,0.65,0.9 -j 8

| Figure | Value |
|---|---|
| lone 2 us notch, 30 cases, exactly one pulse each | 1.42 us (ss_cold, 0.5 V, 30%) to 2.34 us (ff_hot, 0.7 V, 100%) |
| 3 us notch, 20 cases | 2.52 us (ss_cold, 0.5 V, 30%) to 3.51 us (ff_hot, 0.7 V, 100%) |
| trip_fall, 20 cases | 74.3 to 79.8 mV |
| hysteresis, 20 cases | 19.4 (fs_hot) to 38.3 mV (ss_cold) |

The CI run that signs this design off is recorded in runs/ci.md, and its figures are in the README.
