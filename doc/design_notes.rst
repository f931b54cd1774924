Design notes
============

Each design failure met while building the first circuit is kept here with its cause and its fix. Figures
are from schematic runs of `signoff sim` unless a note says otherwise.

Envelope level of the MOS doubler
---------------------------------

The doubler was planned to give env of at least 0.45 V at 0.5 V peak, which needs a drop of no more than
about 0.28 V per diode. A diode-connected nfet_01v8_lvt drops 0.35 to 0.4 V at the peak currents that
replace the bleed charge in the short conduction angle of each cycle, so env came out far lower. The
envelope bench at 0.5 V peak gave these levels:

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
   * - series diode in an isolated p-well tied to the pumped node, 10 um
     - 189 mV
     - about 600 mV, in the drifted state of the next note
     - not run
   * - series diode in the substrate, 20 um
     - 220 mV
     - 109 mV
     - 379 mV

The bleed was cut to three reference units (about 60 nA) and the hold capacitor to 0.34 pF so that env
still falls fast enough at the start of a 30% notch. At 0.7 V peak env is 558 mV at tt. The slicer works
on the lower envelope because its threshold follows the average, and the pattern at 0.5 V peak and 30%
depth is recovered at all three corners. The envelope_level row stays open with its figure.

Deep n-well series diode drifting up with no carrier
----------------------------------------------------

With the series diode in an isolated p-well on the pumped node, the p-well diode, the deep n-well diode and
three npn_05v5 units in the schematic, the ramp bench (test mode, no carrier) stopped at about 52 us with
'timestep too small' at every forced average. The pumped node had grown from microvolts to 1.4 V, with an
e-folding time of about 3 us, and env had followed it to 1 V. At ss_cold with a 0.5 V carrier the same
detector sat with the pumped node near 0.57 V and env near 0.6 V, the clamp never conducted, and the
pattern lost every pulse. In a copy with the three npn units removed the drift did not appear, and with
the well diodes removed it did not appear either. The series diode was moved to the substrate with its
bulk at vss, which removes the well, its diodes and the npn. The ramp then runs at every forced average,
and the envelope_well figure is zero because nothing in the detector is tied to vdd.

Asymmetric follower in the averaging filter
-------------------------------------------

The first follower was symmetric and sank as much current during a notch as it sourced, so each notch of
the train pulled avg down at the full slew rate. The input pair was made ratioed 8:1, one unit on the filter input against eight in
series on avg, so the follower sinks only a ninth of its tail during a notch and sources the whole tail
upward. The train shift is 4.2 mV at tt.

Input capacitance of the averaging filter
-----------------------------------------

The follower's input gate hangs on env_sel, and a large one loads the hold capacitor and slows the
envelope. A single input unit of 50 um2 keeps the load below 90 fF, which leaves an offset sigma of
1.93 mV against the 2 mV allowed (30 samples at tt).

Headroom of the follower's mirror
---------------------------------

A cascoded nmos mirror took too much headroom for avg to follow the lowest envelope levels. The mirror is a plain long stack of nfet_01v8_lvt units with a wide diode, so avg can go down to about
0.1 V while the input unit stays saturated.

Minimum length of pfet_01v8_lvt
-------------------------------

The test multiplexer's pfet_01v8_lvt switches were first drawn at l = 0.15 um, where the kit has no model
bin and ngspice stops with 'could not find a valid modelname'. The kit's shortest pfet_01v8_lvt is
0.35 um, which every pmos switch now uses.

Comparator delay
----------------

The plan allowed 0.3 us from the envelope crossing to dout. With a 140 nA tail and long latch loads the
comparator takes 0.57 us on the falling edge and 0.93 us on the rising edge at tt. The difference
lengthens the pulse of a 3 us notch to about 3.45 us at tt, within the pulse_width limit of 2 to 4 us. The
delay is kept, and the model will carry it.

Averaging windows of junction currents
--------------------------------------

Means of the detector's currents taken over windows that end mid-cycle were dominated by the junction
charging currents of the last partial carrier cycle, and showed microamps where nanoamps flow. Every
averaging window in the benches spans a whole number of 73.75 ns carrier cycles.
