# Lone short notch over mismatch, attempt 3: a faster envelope fall

A third bleed unit, an nfet_01v8 of 1 x 6 um on nbias (about a third of a unit), was added on env to the
extracted macro in copies of the notch pair and envelope decks, so that env falls faster in a notch.

    signoff sim CONFIG pair_bleed --corner ss_cold --at amp=0.5 --at depth=0.3 --samples 30 -j 6 --out build/pair_bleed
    signoff sim CONFIG env_bleed --corner tt,ss_cold,ff_hot,fs_cold,fs_hot --at amp=0.5,0.7 -j 2 --out build/env_bleed

| Figure | Baseline | Attempt 3 |
|---|---|---|
| samples with a notch missed | 1 of 30 | 0 of 30 |
| 3 us notch pulse (us) | 2.07 to 4.08 | 2.38 to 3.16 |
| 2 us notch pulse (us) | 0.31 to 2.68, one none | 1.23 to 2.03 |
| fall at ss_cold, 0.5 V peak (V/us, envelope bench) | 0.076 | 0.089 |
| envelope_floor at fs_cold, 0.5 V peak (mV, at least 130) | 137.0 | 123.8 |
| envelope_ripple, worst (mV, at most 25) | 22.5 | 23.5 |

The short notch held in every sample, but the idle envelope at fs_cold fell below the project's floor of
130 mV, which leaves room for the falling trip, overdrive, the follower's error and the offset above vss.
A bleed unit of 1 x 12 um (run as pair_bleed6 and env_bleed6, the same commands) also held the short notch
in all 30 samples, and gave 129.2 mV at fs_cold, still under the floor. The attempt was not kept.
