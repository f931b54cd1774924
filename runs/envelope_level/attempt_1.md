# Envelope level, attempt 1: series diode in an isolated p-well tied to the pumped node

The envelope bench at the three corners and both coil levels, on the schematic, against the 450 mV at
0.5 V peak of the row envelope_level:

    signoff sim signoff/regenslicer.toml envelope --corner tt,ss_cold,ff_hot --at amp=0.5,0.7 -j 6

Only the detector differs between the three attempts.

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
