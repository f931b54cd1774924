# Envelope level, attempt 2: series diode in the substrate, 20 um (the design in use)

The envelope bench at the three corners and both coil levels, on the schematic, against the 450 mV at
0.5 V peak of the row envelope_level:

    signoff sim signoff/regenslicer.toml envelope --corner tt,ss_cold,ff_hot --at amp=0.5,0.7 -j 6

Only the detector differs between the three attempts.

xd2 nfet_01v8_lvt w=20 l=0.15 with its bulk on vss, xd1 w=40.

    envelope tt amp=0.5: rf_peak_mv=500.56, env_mv=219.72, ripple_mv=14.219, d2_well_na=0
    envelope tt amp=0.7: rf_peak_mv=700.23, env_mv=557.89, ripple_mv=18.196, d2_well_na=0
    envelope ss_cold amp=0.5: rf_peak_mv=500.59, env_mv=108.75, ripple_mv=11.768, d2_well_na=0
    envelope ss_cold amp=0.7: rf_peak_mv=700.93, env_mv=440.4, ripple_mv=15.342, d2_well_na=0
    envelope ff_hot amp=0.5: rf_peak_mv=500.34, env_mv=378.67, ripple_mv=17.293, d2_well_na=0
    envelope ff_hot amp=0.7: rf_peak_mv=700.4, env_mv=720.53, ripple_mv=21.94, d2_well_na=0
