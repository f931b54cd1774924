# Short notch, attempt 1: the standard-threshold latch with 30% more current

The landed comparator (latch of 0.42 x 2 um pfet_01v8 units, four diode and five cross-coupled a side,
seven tail units, seven and a half sink units on foldr against seven on foldl) gives no pulse for a lone
2 us notch at ss_cold, 0.5 V peak and 30% depth. At 0 C it takes 1.9 us to switch at 20 mV of
overdrive, and its latch nodes swing 0.8 to 0.9 V.

This attempt kept the latch and added two tail units and two sink units a side (nine tail, nine on foldl,
nine and a half on foldr), about 0.16 uW more. Every trial of this folder was run in a scratch copy of the
project in which the comparator was simulated from its schematic with 22 fF from each latch node to vdd,
4 fF between them and 10 fF on each folding node, standing in for its extraction, and the other four
blocks from their extracted layouts. On the landed comparator that stand-in gave 3.80 us for the 3 us
notch at ff_hot (extracted: 3.77 us), no pulse at ss_cold and 0.88 us at fs_cold (extracted: 0.77 us).

    signoff sim signoff/regenslicer.toml notch --corner ss_cold --at amp=0.5 --at depth=0.3 --at width=2
    signoff sim signoff/regenslicer.toml notch --corner fs_cold --at amp=0.5 --at depth=0.3 --at width=2
    signoff sim signoff/regenslicer.toml notch --corner ff_hot --at amp=0.7 --at depth=1.0
    signoff sim signoff/regenslicer.toml ramp --corner tt,ss_cold,ff_hot,fs_cold,fs_hot --at vavg=0.4 -j 5

| Figure | Value |
|---|---|
| lone 2 us notch, 0.5 V peak, 30% depth | no pulse at ss_cold, 1.00 us at fs_cold |
| 3 us notch, 0.7 V peak, 100% depth, ff_hot | 3.60 us |
| trip_fall at vavg 0.4 V | 78.3 to 89.0 mV |
| hysteresis at vavg 0.4 V | 34.5 to 36.0 mV |

More current alone does not reach the short notch at ss_cold within the 1.2 uW that the supply budget
allows for it.
