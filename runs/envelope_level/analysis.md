# Envelope level, analysis

At ss_cold the drop of a diode-connected nfet_01v8_lvt carrying the bleed charge is near 0.445 V, so a
0.5 V peak leaves about 2 (0.5 - 0.445) = 0.11 V, as measured. Reaching 450 mV needs a drop of 0.275 V,
170 mV less. Even at the weak-inversion rate of about 76 mV per decade of width at 0 C the diodes would
have to be about 170 times wider, and attempt 3 gained only 6.5 mV per diode for twice the width, because
the added capacitance takes back most of the gain. The row is out of reach with nfet_01v8_lvt diodes.
The slicer does not need it, because its threshold follows the average. Attempt 4, a wide clamp on a
larger coupling capacitor, lifts the floor to 139.5 mV at fs_cold, the best figure so far, and the
pattern at 0.5 V peak and 30% depth is recovered at every corner with it.
