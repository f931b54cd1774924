# Envelope level attempts

Three designs of the envelope detector, each run with the envelope bench at the three corners and both
coil levels on the schematic:

    signoff sim signoff/regenslicer.toml envelope --corner tt,ss_cold,ff_hot --at amp=0.5,0.7 -j 6

The row envelope_level asks for at least 450 mV at 0.5 V peak. Only the detector differed between the runs.

## Attempt 1: series diode in an isolated p-well tied to the pumped node

xd2 nfet_01v8_lvt w=10 l=0.15 with its bulk on the pumped node, the p-well and deep n-well diodes and three
npn_05v5 units in the schematic, xd1 w=40 (the detector of the first commit).

    envelope tt amp=0.5: rf_peak_mv=498.84, env_mv=189.45, ripple_mv=47.666, d2_well_na=1.0977
    envelope tt amp=0.7: rf_peak_mv=698.34, env_mv=504.67, ripple_mv=61.894, d2_well_na=1.4828
    envelope ss_cold amp=0.5: rf_peak_mv=500.41, env_mv=605.12, ripple_mv=56.912, d2_well_na=1.3991
    envelope ss_cold amp=0.7: rf_peak_mv=700.45, env_mv=606.01, ripple_mv=73.495, d2_well_na=0.86949
    envelope ff_hot amp=0.5: rf_peak_mv=500.45, env_mv=468.37, ripple_mv=52.398, d2_well_na=1.141
    envelope ff_hot amp=0.7: rf_peak_mv=697.66, env_mv=621.88, ripple_mv=62.128, d2_well_na=1.3725

The ss_cold levels are those of the drifted state described in the design notes, not of a working
detector, and the well current is over the 1 nA of envelope_well.

## Attempt 2: series diode in the substrate, 20 um (the design in use)

xd2 nfet_01v8_lvt w=20 l=0.15 with its bulk on vss, xd1 w=40.

    envelope tt amp=0.5: rf_peak_mv=500.56, env_mv=219.72, ripple_mv=14.219, d2_well_na=0
    envelope tt amp=0.7: rf_peak_mv=700.23, env_mv=557.89, ripple_mv=18.196, d2_well_na=0
    envelope ss_cold amp=0.5: rf_peak_mv=500.59, env_mv=108.75, ripple_mv=11.768, d2_well_na=0
    envelope ss_cold amp=0.7: rf_peak_mv=700.93, env_mv=440.4, ripple_mv=15.342, d2_well_na=0
    envelope ff_hot amp=0.5: rf_peak_mv=500.34, env_mv=378.67, ripple_mv=17.293, d2_well_na=0
    envelope ff_hot amp=0.7: rf_peak_mv=700.4, env_mv=720.53, ripple_mv=21.94, d2_well_na=0

## Attempt 3: both diodes twice as wide

xd2 w=40 in the substrate, xd1 w=80.

    envelope tt amp=0.5: rf_peak_mv=500.54, env_mv=236.64, ripple_mv=23.269, d2_well_na=0
    envelope tt amp=0.7: rf_peak_mv=700.55, env_mv=564.97, ripple_mv=30.893, d2_well_na=0
    envelope ss_cold amp=0.5: rf_peak_mv=500.54, env_mv=122.09, ripple_mv=19.798, d2_well_na=0
    envelope ss_cold amp=0.7: rf_peak_mv=700.69, env_mv=444.83, ripple_mv=26.627, d2_well_na=0
    envelope ff_hot amp=0.5: rf_peak_mv=500.38, env_mv=399.36, ripple_mv=27.583, d2_well_na=0
    envelope ff_hot amp=0.7: rf_peak_mv=700.27, env_mv=729.75, ripple_mv=36.19, d2_well_na=0

Doubling both diodes gains 13 mV at ss_cold and raises the ripple at 0.7 V peak from 18 to 31 mV at tt,
as large as the hysteresis, so attempt 2 stays in use.

## Analysis

At ss_cold the drop of a diode-connected nfet_01v8_lvt carrying the bleed charge is near 0.445 V, so a
0.5 V peak leaves about 2 (0.5 - 0.445) = 0.11 V, as measured. Reaching 450 mV needs a drop of 0.275 V,
170 mV less. Even at the weak-inversion rate of about 76 mV per decade of width at 0 C the diodes would
have to be about 170 times wider, and attempt 3 gained only 6.5 mV per diode for twice the width, because
the added capacitance takes back most of the gain. The row is out of reach with nfet_01v8_lvt diodes. The slicer does not need it, because its
threshold follows the average: the pattern at 0.5 V peak and 30% depth is recovered at every corner with
the 109 mV envelope of attempt 2.
