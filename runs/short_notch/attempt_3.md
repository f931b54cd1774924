# Short notch, attempt 3: longer low-threshold latch units, and fewer inn units

Longer latch units give the low-threshold devices more gate drive at fs_hot, which narrows the spread of
the hysteresis. Fewer inn units move both trips toward the average. The trials ran on the stand-in of
attempt 1, with the ramp at vavg 0.4 V only; inn units are five unless the table says otherwise.

| Variant | Hysteresis (mV) | trip_fall (mV) | 2 us notch, ss_cold | 2 us notch, fs_cold | 3 us notch, ff_hot |
|---|---|---|---|---|---|
| 5 : 7, l = 4 um | 22.4 to 43.8 | 79.2 to 82.6 | no pulse | 1.49 us | 3.63 us |
| 3 : 4, l = 4 um | 20.5 to 37.6 | 76.6 to 80.5 | 0.96 us | 1.46 us | 3.55 us |
| 3 : 4, l = 4 um, no half sink unit | 19.4 to 35.5 | 82.9 to 88.4 | no pulse | 1.17 us | 3.30 us |
| 4 : 5, l = 4 um | 15.5 to 31.5 | 73.6 to 77.5 | 0.89 us | 1.47 us | 3.53 us |
| 4 : 5, l = 3 um | 13.2 to 30.2 | 73.0 to 76.5 | 1.21 us | 1.45 us | 3.48 us |
| four inn units, 5 : 6, l = 4 um | 12.7 to 28.1 | 63.5 to 65.9 | 1.67 us | 1.82 us | 3.81 us |
| four inn units, 5 : 7, l = 4 um | 22.5 to 44.1 | 69.3 to 73.3 | 1.46 us | 1.90 us | 3.96 us |
| four inn units, 5 : 6, l = 8 um | 20.8 to 36.2 | 67.3 to 69.4 | no pulse | 1.94 us | 4.15 us |
| three inn units, 5 : 7, l = 4 um | 22.7 to 44.5 | 56.3 to 61.6 | 3.22 us | 2.69 us | 4.60 us |

Units of l = 3 or 4 um hold the spread of the hysteresis to about a factor of two. Fewer inn units
recover the short notch, but the rising trip follows the falling one toward the average, so the deep
3 us notch at ff_hot is released late (4.15 and 4.60 us miss pulse_width). Taking away the half sink
unit moves both trips away from the average, so a sink imbalance is the finer knob on the trips.
