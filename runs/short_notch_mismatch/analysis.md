# Lone short notch over mismatch: analysis

At ss_cold and 0.5 V peak env idles near 155 mV and falls in a 30% notch at the bleed's slowest rate,
0.076 V/us, so a lone 2 us notch ends only about 35 mV past a falling trip 75 mV below the average. The
comparator needs about 1.1 us at 20 mV of overdrive there. The falling trip's random offset (sigma
4.64 mV on the whole macro, the open budget row offset_sigma) and the follower's and the bleed's mismatch
take up the rest, so about one sample in thirty misses the notch (1 of 30 on the final drawn circuit,
whole macro extracted).

Each lever of the three attempts meets another row first. Moving the trips toward the average (attempt 1)
moves the rising trip too, and the other tail of the offset's spread then never releases. More comparator
current (attempt 2) needs more sink current, which moves the trips away again, and costs power beyond the
plan's allocation. A faster envelope fall (attempt 3) needs more bleed charge per cycle, which lowers the
idle envelope at fs_cold below its floor of 130 mV, or a smaller hold capacitor, which raised the ripple
past 25 mV in the earlier trials of the short notch (runs/short_notch/). A lower random offset would help
both tails at once, and that is the open row offset_sigma, which needs a different latch topology.
