# dout after a supply ramp with the carrier present

The supply ramp bench (benches/supply_ramp.sp) ramps vdd from 0 to the corner's value in 10 us through
10 Ohm, with no initial condition (the operating point is taken at vdd = 0), while the unmodulated
carrier drives the tank from t = 0. A 30% notch of 3 us starts at 1.1 ms and the record ends at 1.2 ms.
`python3 -m regenslicer.powerup ramp` prints dout_stray_us, the time from the ramp's end at which dout is
high outside the notch's window (its start to 2 us after its end), and the notch's pulses. The row
ramp_stray holds dout_stray_us at 0 at 0.5 and 0.7 V peak and every corner, on the whole macro
extracted.

## The landed circuit

In a scratch clone of commit 519beb1 (the landed circuit) with the bench's files added:

    signoff sim signoff/regenslicer.toml supply_ramp --corner tt --at amp=0.5 -j 1 --out build/ramp_before_tt
    signoff sim signoff/regenslicer.toml supply_ramp --corner ff_hot --at amp=0.7 -j 1 --out build/ramp_before_ff

| Corner | rf peak | dout_stray_us | Notch pulses | env at 1.1 ms (mV) | avg at 1.1 ms (mV) |
|---|---|---|---|---|---|
| tt | 0.5 V | 1156.7 | 0 | 276.7 | 364.8 |
| ff_hot | 0.7 V | 9.96 | 1 | 778.4 | 780.8 |

## Cause

Runs of the same stimulus that saved the follower's nodes every 1 us (decks in a scratch folder, the
landed circuit, whole macro extracted) gave at tt and 0.5 V peak:

| Time (us) | vdd (V) | env (mV) | avg (mV) | dg (mV) | dout (V) |
|---|---|---|---|---|---|
| 5 | 0.90 | 530.8 | 223.4 | 2.8 | 0.00 |
| 10 | 1.80 | 888.1 | 454.2 | 4.8 | 0.01 |
| 15 | 1.80 | 578.6 | 541.9 | 6.1 | 0.02 |
| 30 | 1.80 | 276.5 | 532.4 | 27.1 | 0.04 |
| 40 | 1.80 | 274.6 | 414.7 | 39.1 | 1.80 |
| 100 | 1.80 | 274.1 | 415.3 | 109.3 | 1.80 |
| 300 | 1.80 | 274.1 | 416.3 | 228.2 | 1.80 |

avg rose with vdd during the ramp, at about a quarter of it, through the feedback stack's gates over
their wells on vdd and the comparator's inn units, and the pseudo-resistor and the tail's charge lifted it
further once env stood at its unloaded level. The follower could not pull it back, because its mirror
gate dg charged at about 1 mV/us from the input unit's current. The comparator's sink bias also took
about 30 us to charge after the reference started, and until then its output stage floated, which put
dout high at ff_hot and fs_hot whatever avg did.

## Trials

Each trial added its devices to a copy of the deck, on the nets of the extracted macro, and ran 150 to
600 us at tt, ss_cold, ff_hot, fs_cold and fs_hot at 0.5 V peak, and at ss_cold and ff_hot at 0.7 V.

| Trial | Result |
|---|---|
| avg pulled to vss by an nfet whose gate is the reference's start-up node | start stays under 0.2 V until the last 2 us of the ramp; with a standard nfet dout high from 40 us at tt and from 60 us at ss_cold, with a low-threshold one avg 38 mV above env at ss_cold at 150 us and dout high 20 to 30 us at ff_hot |
| avg tied to in by an nfet whose gate (hold) a pfet of 0.42 x 16 um on pbias pulls up until one mirror unit on dg outruns it | dout high 15 to 35 us at ff_hot and fs_hot with avg at env, from the comparator's floating output; hold still closed at 300 us at tt |
| as above with a kick on the comparator's sink bias, two such pfets in series and two nfet_01v8_lvt of 16 x 2 um on dg | the comparator's glitch gone; hold rose only after the reference started, and dout went high near 20 us at tt, ss_cold, fs_cold and fs_hot |
| as above with a 4 x 4 um MIM capacitor from hold to vdd, the pull-up of four pfets of 0.42 x 16 um and then of eight pfet_01v8 of 1 x 8 um in series, and one mirror unit on dg | dout low throughout in all seven cases; avg 19 to 29 mV above env after the release, for milliseconds |
| as above with the pull-up of 12 or 16 pfet_01v8 of 1 x 2 um (schematic) | the release nearer dg's level, the creep unchanged (20 to 28 mV); with 12 units hold closed again at ff_hot |
| eight units of 1 x 8 um, with the output stack's top node held low while hold is high (schematic) | creep under 0.3 mV at tt, ss_cold, ff_hot and fs_hot, 0.7 V peak; avg 1 to 5 mV below env after the release |

The creep came from the follower's output stack, whose internal nodes floated up towards avg while hold
was high and dg low. At ss_cold its current was 0.3 to 1 pA with dg within 3 mV of its level, against
about 300 pA in operation, and the nodes drained over hundreds of microseconds while the feedback stack
sourced its share into avg.

## Final circuit

Commit with the output stack's node held low, whole macro extracted:

    signoff sim signoff/regenslicer.toml supply_ramp --corner tt,ss_cold,ff_hot,fs_cold,fs_hot --at amp=0.5,0.7 -j 6 --out build/ramp_final

Every case gave dout_stray_us = 0 and one pulse for the notch at 1.1 ms. dout stayed under 0.1 V from
the ramp's end to the notch in every case (its largest value, read from the records, was 0.092 V at
fs_hot, 0.5 V peak).

| Corner | rf peak | dout_stray_us | Notch pulse (us) | env before the notch (mV) | avg before the notch (mV) |
|---|---|---|---|---|---|
| tt | 0.5 V | 0 | 2.816 | 276.67 | 276.82 |
| tt | 0.7 V | 0 | 3.051 | 617.13 | 614.87 |
| ss_cold | 0.5 V | 0 | 2.637 | 157.55 | 159.82 |
| ss_cold | 0.7 V | 0 | 2.917 | 492.34 | 491.41 |
| ff_hot | 0.5 V | 0 | 2.979 | 438.89 | 436.83 |
| ff_hot | 0.7 V | 0 | 3.258 | 778.36 | 774.72 |
| fs_cold | 0.5 V | 0 | 2.696 | 139.19 | 144.44 |
| fs_cold | 0.7 V | 0 | 2.991 | 475.16 | 477.51 |
| fs_hot | 0.5 V | 0 | 2.605 | 284.36 | 283.66 |
| fs_hot | 0.7 V | 0 | 2.842 | 621.43 | 618.32 |

Each run took 25 to 30 minutes on one core, with six running side by side.

In the trials with the final sizes, hold opened 178 to 433 us after the ramp began, once dg had come
within 13 to 22 mV of its level, and until then avg follows env, so a notch in that time gives no pulse. The hold capacitor lifts hold
only while vdd rises quickly, so on a slow ramp hold waits for the reference to give the pull-up its
current. Copies of the deck with slower ramps were run on the final circuit at tt and 0.5 V peak (CONFIG
a copy of signoff/regenslicer.toml with the copies as benches, each post with its own --ramp-end):

    signoff sim CONFIG ramp100 --corner tt --at amp=0.5 -j 1 --out build/ramp100
    signoff sim CONFIG ramp1000 --corner tt --at amp=0.5 -j 1 --out build/ramp1000

| Ramp | Record | Notch | dout_stray_us | Notch pulse (us) | env (mV) | avg (mV) |
|---|---|---|---|---|---|---|
| 100 us | 1.2 ms | 1.1 ms | 0 | 2.809 | 276.67 | 276.67 |
| 1 ms | 1.6 ms | 1.5 ms | 0 | 3.268 | 276.68 | 286.28 |

env and avg are the means over the 20 us before the notch.

## Hold with vdd already up

The power-up bench (benches/powerup.sp: full vdd from the operating point, the carrier switched on at 0,
a 3 us notch every 100 us) was run with hold and dg saved, on the schematic of the circuit with the hold
but before the output stack's device was added, at tt and ss_cold, 0.5 V peak and 30% depth, 1.2 ms
(deck in a scratch folder, `signoff sim CONFIG powerup_hold --corner tt,ss_cold --at amp=0.5 --at depth=0.3 --schematic`).
hold stayed at 35 mV or less at tt and 12 mV or less at ss_cold, so it never closed, while dg fell by up
to 35 mV at tt as avg climbed towards env. Both corners recovered every notch from the one at 400 us on,
with no pulse outside a notch's window.
