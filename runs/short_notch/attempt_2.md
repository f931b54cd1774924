# Short notch, attempt 2: a low-threshold latch of 0.42 x 2 um units

The latch and output-stage units were changed to pfet_01v8_lvt of the same size, so that the latch
nodes sit 0.3 to 0.55 V below vdd and swing that much rather than 0.9 V. Tail and sinks were those of
the landed comparator. The ratio of cross-coupled to diode units was then swept. The trials ran on the
stand-in of attempt 1 with the commands given there; the ramp ran at vavg 0.1 and 0.9 V.

| Latch, diode : cross-coupled units | Hysteresis (mV) | trip_fall (mV) | 2 us notch, ss_cold | 2 us notch, fs_cold | 3 us notch, ff_hot |
|---|---|---|---|---|---|
| 4 : 5 | 9.6 (fs_hot) to 29.4 | 71.7 to 76.1 | 1.34 us | 1.44 us | 3.42 us |
| 5 : 7 | 13.7 (fs_hot) to 41.8 | 74.4 to 81.9 | | | |
| 6 : 8 | 10.3 (fs_hot) to 36.8 | 72.7 to 79.4 | | | |
| 4 : 6 | 19.2 (fs_hot) to 49.1 (ss_cold) | 77.1 to 85.6 | | | |
| 4 : 7 | 28.4 (fs_hot) to 66.5 (ss_cold) | 81.6 to 94.0 | | | |

The short notch is recovered at every cold corner, but the hysteresis spreads over a factor of three
between fs_hot and ss_cold. At fs_hot the low-threshold units run so deep in weak inversion (0.2 to
0.25 V of gate drive) that the latch swings only about 0.15 V, and no ratio keeps the hysteresis within
15 to 45 mV at all five corners.
