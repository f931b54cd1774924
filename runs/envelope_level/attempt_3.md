# Envelope level, attempt 3: both diodes twice as wide

The envelope bench at the three corners and both coil levels, on the schematic, against the 450 mV at
0.5 V peak of the row envelope_level:

    signoff sim signoff/regenslicer.toml envelope --corner tt,ss_cold,ff_hot --at amp=0.5,0.7 -j 6

Only the detector differs between the three attempts.

xd2 w=40 in the substrate, xd1 w=80.

    envelope tt amp=0.5: rf_peak_mv=500.54, env_mv=236.64, ripple_mv=23.269, d2_well_na=0
    envelope tt amp=0.7: rf_peak_mv=700.55, env_mv=564.97, ripple_mv=30.893, d2_well_na=0
    envelope ss_cold amp=0.5: rf_peak_mv=500.54, env_mv=122.09, ripple_mv=19.798, d2_well_na=0
    envelope ss_cold amp=0.7: rf_peak_mv=700.69, env_mv=444.83, ripple_mv=26.627, d2_well_na=0
    envelope ff_hot amp=0.5: rf_peak_mv=500.38, env_mv=399.36, ripple_mv=27.583, d2_well_na=0
    envelope ff_hot amp=0.7: rf_peak_mv=700.27, env_mv=729.75, ripple_mv=36.19, d2_well_na=0

Doubling both diodes gains 13 mV at ss_cold and raises the ripple at 0.7 V peak from 18 to 31 mV at tt,
as large as the hysteresis, so attempt 2 stays in use.
