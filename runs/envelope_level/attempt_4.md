# Envelope level, attempt 4: wide clamp and larger coupling capacitor

The envelope bench at the five corners and both coil levels, on the schematic, against the 450 mV at
0.5 V peak of the row envelope_level:

    signoff sim signoff/regenslicer.toml envelope --corner tt,ss_cold,ff_hot,fs_cold,fs_hot --at amp=0.5,0.7 -j 4

The detector of this attempt is the one in use: clamp xd1 160 um in four fingers, coupling capacitor
45 by 45 um, series diode xd2 14 um, hold capacitor 9 by 9 um, bleed of two reference units. It was
made to lift the floor at fs_cold (review case C3), not to reach 450 mV.

| Corner | env_mv at 0.5 V | env_mv at 0.7 V | ripple_mv at 0.7 V | fall_v_per_us at 0.5 V |
|---|---|---|---|---|
| tt | 277.0 | 619.3 | 18.4 | 0.108 |
| ss_cold | 157.3 | 493.5 | 16.1 | 0.082 |
| ff_hot | 441.1 | 781.9 | 21.6 | 0.182 |
| fs_cold | 139.5 | 476.9 | 17.9 | 0.088 |
| fs_hot | 284.9 | 623.3 | 18.5 | 0.120 |

The floor at 0.5 V peak rises from 88.7 mV to 139.5 mV (fs_cold), which is the best figure of the four
attempts and still 310 mV short of the row. A clamp wider than about 160 um lowers it again, because its
capacitance on the pumped node costs more than its lower drop gains.
