# Lone short notch over mismatch, attempt 1: a half-width sink unit on foldr

The notch pair bench (benches/notch_pair.sp) runs a lone 3 us notch at 20 us and a lone 2 us notch at
45 us, 30% depth, 0.5 V peak, after the pre-run and the preset of avg, and the row short_notch_mismatch
asks for exactly one pulse for each notch in each of 30 fixed-seed mismatch samples at ss_cold, on the
whole macro extracted. `python3 -m regenslicer.pulses train` counts a notch as missed unless exactly one
pulse rises in its window and falls before the record ends.

On the landed circuit (a scratch clone of commit 519beb1 with the bench's files added) 3 of 30 samples
gave no pulse for the 2 us notch (samples 10, 13 and 24, whose 3 us pulses were 2.23, 1.84 and 2.00 us).
With the averager's hold and the comparator's kick drawn, before the output stack's device was added to
the hold, 1 of 30 missed (sample 7: 2.12 us for the 3 us notch, none for the 2 us notch), and the weakest
other sample gave 0.31 us. That circuit is the baseline of the three attempts, each of which adds devices
on its extracted nets in a copy of the deck (CONFIG below is a copy of signoff/regenslicer.toml with those
decks as benches). On the final circuit, with the output stack's device, 1 of 30 missed as well (sample
15: 2.08 us for the 3 us notch, none for the 2 us notch; the other 29 gave 0.54 to 1.86 us for the 2 us
notch and 2.18 to 2.98 us for the 3 us notch). Adding a device draws every sample's mismatch anew, so the
samples of different circuits do not correspond.

    signoff sim signoff/regenslicer.toml notch_pair --corner ss_cold --at amp=0.5 --at depth=0.3 --samples 30 -j 3 --out build/pair_base
    signoff sim signoff/regenslicer.toml notch_pair --corner ss_cold --at amp=0.5 --at depth=0.3 --samples 30 -j 6 --out build/pair_final

This attempt added one nfet_01v8 of 0.5 x 16 um on foldr, on sinkb, to the extracted macro in a copy of the
deck (sinks of 9 and 10.5 units), which moves both trips toward the average.

    signoff sim CONFIG pair_half --corner ss_cold --at amp=0.5 --at depth=0.3 --samples 30 -j 4 --out build/pair_half

| Figure | Baseline | Attempt 1 |
|---|---|---|
| samples with a notch missed | 1 of 30 | 1 of 30 |
| 3 us notch pulse (us) | 2.07 to 4.08 | 2.37 to 7.83 |
| 2 us notch pulse, samples with a pulse (us) | 0.31 to 2.68 | 1.22 to 2.61 |

Every short pulse came back, but in sample 28 the 3 us notch gave 7.83 us and the pulse of the 2 us notch
never fell: that sample's rising trip lay above the idle envelope less its ripple. The sink imbalance moves
the rising trip with the falling one, so it trades one tail of the offset's spread for the other.
