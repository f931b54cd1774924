# Lone short notch over mismatch, attempt 2: a faster comparator

The comparator's tail went from nine to eleven bias units, with one more sink unit on each folding node
(ten and eleven), about 80 nA more at tt, so that it decides faster at 0 C without moving the sink
imbalance. The four devices were added to the extracted macro in a copy of the notch pair deck, on the
comparator's tail, pbias, foldl, foldr and sinkb.

    signoff sim CONFIG pair_fast --corner ss_cold --at amp=0.5 --at depth=0.3 --samples 30 -j 2 --out build/pair_fast

| Figure | Baseline | Attempt 2 |
|---|---|---|
| samples with a notch missed | 1 of 30 | 1 of 30 |
| 3 us notch pulse (us) | 2.07 to 4.08 | 1.97 to 2.67 |
| 2 us notch pulse, samples with a pulse (us) | 0.31 to 2.68 | 0.77 to 1.58 |

Sample 15 gave no pulse for the 2 us notch (1.97 us for the 3 us notch). The added sinks carry more
current than the two tail units add to the pair at the trip, so the trips moved away from the average and
took back most of what the faster decision gave.
