Design notes
============

Each design failure met while building the first circuit is kept here with its cause and its fix. Figures
are from schematic runs of `signoff sim` unless a note says otherwise.

Envelope level of the MOS doubler
---------------------------------

The doubler was planned to give env of at least 0.45 V at 0.5 V peak, which needs a drop of no more than
about 0.28 V per diode. A diode-connected nfet_01v8_lvt drops 0.35 to 0.4 V at the peak currents that
replace the bleed charge in the short conduction angle of each cycle, so env came out far lower. The
envelope bench at 0.5 V peak gave these levels on the schematic (runs/envelope_level/ holds the
commands and every figure):

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
   * - series diode in an isolated p-well tied to the pumped node, 10 um
     - 189 mV
     - 605 mV, in the drifted state of the next note
     - 468 mV
   * - series diode in the substrate, 20 um
     - 220 mV
     - 109 mV
     - 379 mV
   * - both diodes twice as wide, series diode in the substrate
     - 237 mV
     - 122 mV
     - 399 mV

The third attempt raises the ripple toward the hysteresis for 13 mV more envelope, so the second is in
use. Reaching 450 mV at ss_cold would need diodes over a hundred times wider, so the row is recorded as
out of reach with these devices.

The bleed was cut to three reference units (about 60 nA) and the hold capacitor to 0.34 pF so that env
still falls fast enough at the start of a 30% notch. At 0.7 V peak env is 558 mV at tt. The slicer works
on the lower envelope because its threshold follows the average, and the pattern at 0.5 V peak and 30%
depth is recovered at all three corners. The envelope_level row stays open with its figure.

Deep n-well series diode drifting up with no carrier
----------------------------------------------------

With the series diode in an isolated p-well on the pumped node, the p-well diode, the deep n-well diode and
three npn_05v5 units in the schematic, the ramp bench (test mode, no carrier) stopped at about 52 us with
'timestep too small' between 52 and 60 us at every forced average. The pumped node had grown from microvolts to 1.4 V, with an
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
upward. The train shift is 4.9 mV at tt in the last sign-off run.

Input capacitance of the averaging filter
-----------------------------------------

The follower's input gate hangs on env_sel, and a large one loads the hold capacitor and slows the
envelope. A single input unit of 50 um2 keeps the load on env_sel small, which leaves an offset sigma of
1.51 mV against the 2 mV allowed (30 samples at tt, last sign-off run).

Headroom of the follower's mirror
---------------------------------

A cascoded nmos mirror took too much headroom for avg to follow the lowest envelope levels. The mirror is a plain long stack of nfet_01v8_lvt units with a wide diode. At 0.15 V, the bottom of the
averager bench's DC sweep, avg is within 2.5 mV of env_sel at tt.

Minimum length of pfet_01v8_lvt
-------------------------------

The test multiplexer's pfet_01v8_lvt switches were first written with l = 0.15 um, where the kit has no model
bin and ngspice stops with 'could not find a valid modelname'. The kit's shortest pfet_01v8_lvt is
0.35 um, which every pmos switch now uses.

Comparator delay
----------------

The plan allowed 0.3 us from the envelope crossing to dout at 20 mV overdrive. With a 140 nA tail and long
latch loads, a block bench of the comparator alone (not kept in the repository) showed that the
comparator with four inn units took 0.57 us on the falling edge and 0.93 us on the rising edge at tt. The
difference lengthened the pulse of a 3 us notch at 0.5 V and 30% depth to about 3.45 us at tt, within
the pulse_width limit of 2 to 4 us. The delay is kept, and the model will carry it.

Averaging windows of junction currents
--------------------------------------

Means of the detector's currents taken over windows that end mid-cycle were dominated by the junction
charging currents of the last partial carrier cycle, and showed microamps where nanoamps flow. Every
averaging window in the benches spans a whole number of 73.75 ns carrier cycles.

Settling of the average at ss_cold
----------------------------------

With a tail of ten pbias units in series the follower slewed at 0.54 mV/us at ss_cold, took 1.5 ms of the
2 ms to cross the 0.8 V step, and ended 16.4 mV from env_sel against the 10 mV allowed. Eight units in
series raise the tail by a quarter. The error is now 6.4 mV at ss_cold, and the notch train moves avg by
6.8 mV at ff_hot, where the larger sink current during a notch costs the most.

Large steps in the averager's DC sweep
--------------------------------------

With gmin at 1e-15 and the DC sweep in 0.25 V steps, one point at tt converged to a state 98 mV off,
although a sweep in 0.05 V steps over the same range is within 2.5 mV everywhere. The bench sweeps in
0.05 V steps, so each point starts from a solution close to its own.

Pulse width at 0.7 V peak and full depth
----------------------------------------

With four inn units the 3 us notch at 0.7 V peak and 100% depth gave 3.99 us at tt, against the 4 us
limit, while 30% depth at 0.5 V gave 2.86 us at ss_cold. After a full-depth notch the carrier returns with
the tank's time constant, and env has to come back to within about 39 mV of its idle level (the rising
trip, avg less the offset plus half the hysteresis) before the comparator releases, with only 20 to 30 mV
of overdrive. The comparator then takes about 1.1 us. Shorter latch loads (l = 4.2 and 2.1 um instead of
8.4) were tried at tt and did not help: the width went to 4.00 and 4.09 us, and the largest offset sample
to 12.6 and 19.6 mV. A fifth inn unit raises the offset by n UT ln(5/4), about 8 mV, which moves the
rising trip further from the idle envelope. The widths now span 2.37 us (ss_cold, 0.5 V, 30%) to 3.73 us
(tt, 0.7 V, 100%), and the falling trip lies 82 to 89 mV below the forced average over the three corners.
