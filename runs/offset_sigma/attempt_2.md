# Offset sigma, attempt 2: latch units of 0.42 x 3.5 um, nine tail and sink units a side

As attempt 1, with latch and output-stage units of 0.42 x 3.5 um. This version was committed as 75e565d
and run through the whole of CI in a clean clone on 55a3d5c, with the other four blocks drawn.

    signoff sim signoff/regenslicer.toml offset --corner tt --schematic -j 3
    signoff sim signoff/regenslicer.toml offset --corner tt -j 3
    signoff sim signoff/regenslicer.toml comparator --corner ss_cold --at vavg=0.1
    HOME=$(mktemp -d) CI=true bash .ci/run

| Figure | Value |
|---|---|
| offset sigma, schematic, 30 samples at tt | 3.35 mV |
| offset sigma, comparator extracted, 30 samples at tt | 3.74 mV |
| delay at 20 mV of overdrive, ss_cold, vavg 0.1, extracted | 2.058 us falling, 2.126 us rising |
| trip_fall and hysteresis, ss_cold, vavg 0.1, extracted | 80.3 mV and 39.3 mV |
| largest hysteresis, five corners, extracted | 41.2 mV at fs_hot, vavg 0.9 |
| pattern_weak in CI, bit errors | 1 at ss_cold and 1 at fs_cold: the 2 us notch that follows the 10 us notch gave no pulse |
| 3 us notch, pulse width, five blocks drawn | 2.38 to 3.78 us |

At ss_cold the envelope fell 117 mV below the average during the missed 2 us notch, about 37 mV past the
static falling trip, but the slower latch did not switch before the envelope returned. The sink unit on
foldr was then widened to lift both trips. At w = 0.75 um the pulse width ran from 2.55 to 3.86 us and
the pattern still missed one notch at ss_cold and at fs_cold. At w = 1 um the trips were back near
those of the 0.42 x 2 um latch, the pulse width at ff_hot, 0.7 V peak and full depth reached 4.00 us
against the 4 us limit, and the pattern still missed one notch at ss_cold.
