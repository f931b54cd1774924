# Offset sigma: analysis

offset_sigma holds the falling trip's random offset to a sigma of 4 mV (30 samples at tt). The drawn
comparator with latch units of 0.42 x 2 um gave 5.29 mV with only the comparator extracted and 4.25 mV in
the CI run of 4b6757f, with all five blocks extracted. A sigma from 30 samples carries a standard error of
about 13%. The specification's row
random_offset, every sample within 20 mV of nominal, holds with a largest sample of 8.5 mV.

The latch carries most of the sigma, and larger latch units reduce it (attempts 1 to 3: 4.08, 3.74 and
3.42 mV extracted). Each larger latch also loads both latch nodes with more gate and wiring capacitance.
At the cold corners the comparator then switches later at small overdrive, and the ramp-induced part of
the trips grows, so the falling trip moves 4 to 5 mV further below the average. The 8-bit pattern at
0.5 V peak and 30% depth, a binding row, then misses the 2 us notch that follows the 10 us notch at
ss_cold and fs_cold with the 3 and 3.5 um units. Lifting the trips with a wider sink unit on foldr did
not bring the notch back before the 3 us pulse at ff_hot reached the 4 us limit. Nine tail units already
take the supply to 1.15 uW at tt, past the plan's allocation of 570 nA (1.03 uW), so more tail current to
speed the larger latch is not available.

The drawn comparator therefore keeps its 0.42 x 2 um latch, the binding rows hold, and offset_sigma
stays open with its figure. Meeting it needs a latch whose current mismatch refers less to the input
with the same speed, for example a smaller latch current against the pair's at the trip, or latch
devices in stronger inversion, which is a change of the comparator's topology rather than of its sizes.
