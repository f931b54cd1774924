Design notes
============

Each design failure met while building the circuit is kept here with its cause and its fix, in the order
in which they were met. Figures are from schematic runs of `signoff sim` unless a note says otherwise,
and a note keeps the figures of its own time: later changes moved some of them.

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

Averager DC sweep converging to false states
--------------------------------------------

With gmin at 1e-15 and the DC sweep in 0.25 V steps, one point at tt converged to a state 98 mV off. A
sweep in 0.05 V steps hid it for a while, but finer steps made it worse (77 mV off at tt with 0.01 V
steps, 636 mV at fs_cold with 0.002 V steps). The unused pads and the pseudo-resistor's middle node have
no DC path, and when Newton iteration fails ngspice falls back to a short transient and returns a state
that has not settled. The averager bench now sets rshunt to 1e15 Ohm, which gives every node a DC path
and moves the first circuit's figures by under 0.05 mV.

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

Comparator input floor at the fs skew
-------------------------------------

The first comparator loaded its pfet_01v8_lvt pair with cross-coupled nfet_01v8_lvt diodes, so the input
devices' drains sat one nfet gate-source voltage above vss while their sources sat one pfet source-gate
voltage above the input. In the fs section (pfet_01v8_lvt threshold 155 mV below typical, nfet slow) the
inp device left saturation at a low forced average. At fs_cold and a 0.1 V average the ramp bench gave
a falling trip only 0.3 mV below the average with 1.5 mV of hysteresis, and the 8-bit pattern at 0.5 V
peak and 30% depth lost all five notches. The input is now folded. The pair's drains sink into long
nfet_01v8 units held near 0.15 V by nfet_01v8_lvt cascodes, and the latch is a pfet_01v8 pair of
diodes and cross-coupled devices on the folded branch. The trips no longer depend on the forced average
(76.2 mV at 0.1 V and 78.1 mV at 0.9 V at tt, comparator bench), and inp keeps 157 mV or more of
source-drain voltage with its gate at 0 V at every corner.

Latch ratio set by device width
-------------------------------

The first folded latch set its ratio with widths of 0.84 and 1.12 um. The hysteresis came out at 3.5 mV
at fs_cold and 12.7 mV at ff_hot, because narrow pfet_01v8 devices differ in threshold with width and the
current ratio was not the drawn one. The latch is built from equal units of w = 0.42, l = 2 um, four
diodes against five cross-coupled devices a side.

Slewing of the latch nodes
--------------------------

With latch units of w = 1, l = 4 um the comparator took 3.1 us to switch at 20 mV of overdrive, and the
ramp bench showed 22 mV of hysteresis with equal diode and cross-coupled units, where the latch itself
gives none. The off-side latch node has to slew about 0.9 V with the few nanoamps by which the input
exceeds the trip, so at 1 mV/us the input moves about 10 mV past each trip before dout switches. The
units were cut to 0.42 by 2 um and the tail raised from five to seven bias units (140 nA). The delays
are now 0.7 to 1.07 us at 20 mV of overdrive, and the rising and falling delays lie within 0.051 us of
each other, because both latch nodes now carry the same devices.

Random offset of the folded comparator
--------------------------------------

With latch units of 0.42 by 1 um the falling trip had a sigma of 6.5 mV over 30 samples, and one sample
lay 20.8 mV from nominal. A run that shifted the threshold of each device group by 5 mV in turn showed
the trip moving 0.89 mV per mV for left's diodes and right's cross-coupled devices, 2.0 and 1.8 mV per
mV for the two sink groups, 1.0 for the pair and under 0.5 for the sink bias, the sink diode and the
tail. With the kit's mismatch coefficients that puts about 3.8 mV of a 4.6 mV total on the latch, whose
units are small. Latch units of 0.42 by 2 um, seven tail and sink units, and a sink bias of four bias
units in two series pairs brought the sigma to 4.44 mV (offset bench, 30 samples at tt), which still
misses the 4 mV budget. More tail and sink current does not help, because it moves the latch's and the
pair's transconductance together. Latch units of 0.42 by 3 um at a 6/5 ratio with nine tail and sink
units gave 3.69 mV on the schematic, but its larger latch is slower (the same units at 5/4 gave a
falling delay of 0.94 us against 0.85 us at tt on the schematic), it draws 0.16 uW more (1.15 against
0.99 uW at tt), and was not drawn in this round. The drawn comparator keeps the 0.42 by 2 um units, and
the row offset_sigma is listed as open with its figure. The specification's row, every sample within 20
mV of nominal, holds with a largest sample near 8 mV. The latch was later rebuilt from pfet_01v8_lvt units
for the lone 2 us notch, which raised the sigma to 5.22 mV and the largest sample to 13.8 mV (see Lone
2 us notch at the low end of the coil range).

Sinks weaker than the tail
--------------------------

A trial sink bias of one pfet_01v8 of w = 4, l = 8 um gave 6 nA per sink unit against 20 nA per tail
unit. The folded branches then carried no current, both cascodes were off, the latch nodes sat at the
same voltage and dout was high before any ramp. The sinks must always take more than the whole tail, so
the sink bias is made of the same bias units as the tail.

Pulse width of a 3 us notch
---------------------------

With the folded comparator and its trips centred near 70 mV, the 3 us notch gave 4.03 us at tt, 0.7 V
peak and full depth, although the comparator's two delays are equal. After a deep notch the doubler's
coupling capacitor has given charge to the hold node, and the clamp restores it at a rate set by the
bleed current, so env spends about a microsecond in the last 40 mV below its idle level, where the
rising trip lies. A slow bleed has the opposite effect on a 30% notch at ss_cold, where env takes longest
to reach the falling trip. The two cases differ by about 1.35 us over the corners, whatever the trips.
A sink of half a unit on foldr, which lifts both trips by about 6 mV, centres the widths between the two
cases. With the comparator extracted and avg preset from the follower's own DC output, the widths are 2.60
to 3.82 us over the five corners (CI run of b71156d), so the 2.4 to 3.6 us budget on the schematic is
missed at ff_hot, 0.7 V peak and full depth, while the 2 to 4 us of the specification holds. Closing the
gap needs a faster envelope recovery after a deep notch, which means more bleed current per unit of hold
capacitance and costs envelope floor.

Envelope floor
--------------

At fs_cold the idle envelope at 0.5 V peak was 89 mV, too low for a falling trip 70 to 90 mV below the
average. A smaller hold capacitor with a smaller bleed, which keeps the fall slope, was tried first. One
bleed unit with a 7.5 by 7.5 um hold capacitor gave a floor of 147 mV, but the fall slope dropped to
0.047 to 0.10 V/us and the ripple at ff_hot reached 30 mV, because about 0.19 pF of the hold node is the
next stages' gates and wires, and most of the ripple is pump coupling into env through the series
diode's gate overlap. The floor now comes from the clamp, which loads pump but not env. The clamp is 160
um wide in four fingers with pump on the inner diffusions, the coupling capacitor is 45 by 45 um so pump
still swings at about 97% of rf, the series diode is 14 um and the bleed is two reference units into a
9 by 9 um hold capacitor. The envelope bench gives a floor of 139.5 mV at fs_cold, a top of 789.8 mV at
0.7 V peak in the sf section at 1.62 V and 70 C, ripple of 21.5 mV or less, and a fall slope no lower
than the first circuit's at any corner (0.082 V/us at ss_cold). A clamp wider than about 160 um lowers
the floor again, because its capacitance on pump costs more than its lower drop gains. The MIM area grows
to about 3,600 um2.

Follower DC error at fs_cold
----------------------------

The averager's DC error was 5.37 mV at fs_cold against 5 mV. Part of it is the follower's finite loop
gain, and part is a systematic offset that moves with the corner, because a series stack of pfet or nfet
units conducts more than its total length gives (the pair ran 6.7 to 7.2 to 1 and the mirror 7.2 to 7.7 to
1, against 8). A ninth feedback unit overshot to 4.1 mV the other way at ff_hot. The mirror's diode is
now two branches of two units in series, so both nfet stacks err alike, and the input unit is 9% wider
than a feedback unit. The DC error is 3.03 mV or less at every corner.

Comparator layout
-----------------

The first draw ran left's and right's buses side by side, and 17 fF of coupling between the two latch
nodes, which swing in opposite directions, made both delays 2.2 us. Left's buses now run inside each
latch row between vdd shields and right's between the rows, which leaves 4 fF between them. The output
branch carries only tens of nanoamps, so 15 fF on single, mirror and out added 0.3 us, and the output
nfets were moved directly under their pfets (single 2.2 fF). With about 25 fF of wiring on each latch
node, the extracted comparator's delays at 20 mV of overdrive are about twice the schematic's (1.54 and
1.59 us at tt against 0.85 and 0.90 us), and the two still lie within 0.06 us of each other at every
corner (CI run of b71156d).

Two via2 cuts 0.485 um apart on one riser broke the metal 2 spacing, so buses on adjacent levels are
joined by a plain metal 2 jog. Magic returns 0 after an error in the script, so the make target checks
that the cell was written. A bench that uses an undrawn block cannot judge a drawn block's own row in
its analog configuration, so the comparator's own row uses a deck that biases pbias from the bench, as
the reference would.

Operating point for the preset of avg
-------------------------------------

The pattern and notch benches start avg at the follower's own DC output for the pre-run's envelope, an
operating point of the whole deck with env held at its pre-run level and gmin at 1e-15. With ngspice's
default solver that operating point failed to converge at fs_cold and ss_cold, and the transient fallback
left avg at 479 and 424 mV, 0.3 to 0.4 V above env. The operating point now uses KLU, which converged at
all five corners and agrees with the default solver within 3 nV where both converge. A run stops with an
error when env is not at its held level, when pbias is more than 5 mV off its pre-run mean, or when avg
lies more than 50 mV from env, so a failed operating point can never pass as a preset.

Model: detector sweeps of the whole macro
-----------------------------------------

The first model bench swept the pump and env nodes of the whole macro to take the detector's currents.
Each DC sweep of 400 points took about 75 s, because the follower and the comparator had to converge at
every point. The detector's currents do not depend on the next stages, so the sweeps now run on the
envelope detector and the reference alone (30 sweeps in about 15 s). Only the capacitances on env are
taken with the next stages attached.

Model: pseudo-resistor table
----------------------------

At fs_cold, 0.7 V peak and 30% depth the model's pulse was 1.10 us shorter than the transistors'. Its
average fell 70 mV during the notch. The pseudo-resistor's current had been swept with the follower's
tail off in the whole macro, and at that corner the sweep alternated from point to point between
nanoamps and spikes of 30 uA, because the floating follower nodes did not converge. The sweep now runs
on the averaging filter alone with KLU, where it is smooth and in femtoamps, and the current at zero
difference is removed because the follower's DC error already holds that leakage.

Model: averager operating point
-------------------------------

At ss_cold the averager run's operating point put avg 105 mV above env_sel, a state in which the
follower is out of its loop, and the AC run then found no -3 dB point. The run now sets a nodeset of avg
at the envelope level and stops with an error when avg lies more than 20 mV from env_sel.

Model: follower equation
------------------------

A tanh slew limit fitted to the follower's time constant could not give its upward rate. At 185 mV of
error the follower rose at 0.71 mV/us, faster than the 0.48 mV/us that a linear follower with the same
time constant would give. The input unit faces a stack of eight, so in weak inversion its output is
exponential in the error up to about eight times its sink current. The model now uses that equation,
with the sink current, the ratio and the slope found from the time constant and the rates on two steps.
The ratio comes out at 7.7 to 9.0 (CI run of 00d3afb).

Model: reverse leakage of the diodes
------------------------------------

The first doubler model took the clamp and series diodes' forward currents alone, with negative currents
floored. At ff_hot it put the idle envelope 28 mV (0.5 V peak) and 59 mV (0.7 V peak) above the
transistors, and the pulse error at 0.7 V and 30% depth reached 0.27 us. At 70 C and the fast corner the
subthreshold current of the 160 um clamp, with its gate at vss while the pump is positive, takes charge
off the pump in every cycle. The detector's currents into pump and into env are now taken with their
signs on a grid of both voltages and interpolated in arcsinh of the current. The ff_hot pulse error fell
to 0.004 to 0.10 us, and every corner and coil level agrees within 0.18 us.

Model: noise bandwidth
----------------------

The noise's correlation time was first taken from the ratio of the latch's noise density at 10 Hz to
its integrated noise, which assumes a single pole. Flicker noise dominates at 10 Hz, so this gave 35 us.
The model now takes the bandwidth from the -3 dB point of the gain from the hold node to the latch nodes,
which gives 0.28 us at tt.

Planted fault of the reference's start-up
-----------------------------------------

With the start-up pfet's gate on pbias, the reference stays at zero current after the supply ramp at
four corners, and at ff_hot leakage starts it after 50.9 us. The settling measure refuses a current that
never reaches its live value, so the startup row has no figure at those four corners. signoff counts
only a row that fails with a figure as a catch. The fault therefore runs the startup bench at all five
corners and looks for the measure's own message, 'it never settled'.

Random offset of the drawn comparator
-------------------------------------

With latch units of 0.42 by 2 um the falling trip's sigma was 4.44 mV on the schematic and 5.29 mV with
the comparator extracted, against the 4 mV budget. Part of the difference is in the drawn pair. The
extraction holds it as fingers of w = 8 um, each with its own mismatch draw, and the same pair written
as w = 8 um units in the schematic gave 4.70 mV. Three larger latches were drawn and extracted, each
with nine tail units and nine sink units a side (runs/offset_sigma/ holds the commands and figures):

.. list-table::
   :header-rows: 1

   * - Latch unit
     - Sigma, schematic
     - Sigma, extracted
     - Outcome
   * - 0.42 x 3 um
     - 3.52 mV
     - 4.08 mV
     - misses the budget, and the pattern at ss_cold misses a notch
   * - 0.42 x 3.5 um
     - 3.35 mV
     - 3.74 mV
     - pattern_weak misses a notch at ss_cold and fs_cold (CI run of 55a3d5c)
   * - 0.42 x 4 um
     - 3.22 mV
     - 3.42 mV
     - slower still, hysteresis up to 42.3 mV

Each larger latch switches later at small overdrive, and at the cold corners the falling trip moves 4
to 5 mV further below the average. The 2 us notch that follows the 10 us notch in the pattern at 0.5 V
peak and 30% depth then gave no pulse at ss_cold and fs_cold. A wider sink unit on foldr lifted the
trips back, but the 3 us pulse at ff_hot, 0.7 V peak and full depth reached 4.00 us before the pattern
recovered the notch. The comparator keeps its 0.42 by 2 um latch, and offset_sigma stays open. With all five blocks extracted
its sigma is 4.25 mV (CI run of 4b6757f), and a sigma from 30 samples is known only to about 13%.

Envelope detector layout
------------------------

The first drawn detector gave an idle envelope of 129.6 mV at fs_cold and 0.5 V peak on its own bench,
against the 130 mV floor. The pumped node carried 27 fF to vss, and the floor falls by about 0.19 mV
for each femtofarad there. Most of it was the clamp's full-length metal 1 on its vss and pump strips,
whose fringe reached the other net's contact strips. Metal 1 now covers a short piece of each strip
(pump's in the middle, vss's at the top), which brought pump to 19 fF.

With metal 1 on the series diode's pump row at the top and on its env row at the bottom, as review case
D2 asks, pump and env still shared 1.15 fF along the generator's full-length contact strips. The
macro's envelope bench then gave 25.1 mV of ripple at ff_hot and 0.7 V peak, over the 25 mV row. The
series diode's contacts now cover only the middle fifth of each row, and the metal leaves pump's row
upward and env's downward. That cut the coupling to 0.6 fF, and the macro's envelope bench now gives at
most 22.5 mV of ripple (ff_hot, 0.7 V peak) and a floor of 137.0 mV at fs_cold (CI run of 4b6757f). The hold capacitor and the bleed are unchanged. With the detector drawn, env's fall at the start of a notch is 0.076 V/us at ss_cold and 0.5 V peak
(CI run of 4b6757f), a little under the plan's 0.08 V/us, against 0.082 V/us when the detector was a
schematic. The pulse width and pattern rows at that corner still hold.

The kit's MIM generator joins an array's plates only along each column, and each unit's bottom plate
rises to metal 4 along its east side. C1 is therefore four placed units on one metal 3 plate, with pump
on metal 4 through the gap between the rows. A metal 3 pad under a via stack needs 0.6 um of side for
the minimum area, and the env stack keeps 2 um from the hold capacitor's top plate.

Averaging filter layout
-----------------------

The twelve mirror units (16 by 8 um) in three rows with only the outer ring as a substrate tap broke
the latch-up rule at 21 points more than 15 um from a p-tap. The rows now have p-tap strips between them
at a pitch of 20 um. A script variable named top overwrote the top cell's name that the shared drawing
procedures keep, and Magic wrote no cell but still exited 0, which the layout target catches by checking
for the written cell.

Each pseudo-resistor well is drawn 2.9 by 2.0 um (5.8 um2, 9.8 um of perimeter), smaller than the 3.5 by
3 um that the schematic's well diodes assumed. The diodes in the bench include are sized from the drawn
wells. The averager's own bench gives the same DC error on the extracted netlist as on the schematic at
every corner (1.27 to 3.30 mV), because the extraction adds only capacitance.

Start-up of the drawn reference
-------------------------------

The first drawn reference settled 27.3 us after the supply ramp at ss_cold on its own bench, against
0.23 us on the schematic. Its wiring put capacitance from pbias to nets that stay low during the ramp
(vss, tail and nbias) and about 3 fF on start. pbias then lagged vdd, the mirror lifted nbias, and xss
held start down against the weak start-up pfet. No single one of these capacitances mattered much alone.
The pbias and nbias risers were moved to the array's east end, which cut their trunks from 60 to 20 um,
the array rows got wider gaps round pbias, and start was shortened. That gave 14.4 us on the block's own
bench, but with the other blocks' pbias loads the macro's startup bench still settled in 46.5 us at
ss_cold, against the 50 us row and the 20 us budget. A longer xss (l = 4 um) gained only 2.5 us. The
start-up pfet xsd is now 1 um long instead of 4 um, which it can be because it is off in the live state
either way. The macro's startup bench then settles within 13.8 us at every corner (CI run of
4b6757f), and the live reference current is unchanged (82.5 to 129.9 nA). With xsd's gate on pbias
(the planted fault) the reference still never starts at tt, ss_cold and fs_cold, and starts after
7.7 us at ff_hot and 31.0 us at fs_hot.

The ratioed pair's five diode and forty ratioed units sit in five rows of nine, one diode unit in each
row, so both groups share one centroid. The ten mirror units form two interdigitated rows, whose x
centroids match and whose y centroids differ by a fifth of the row pitch, since five and five units
cannot share a centroid in two rows. The resistor ladder runs as ten res_high_po_0p35 segments side by
side with a dummy at each side. Extraction names that device res_high_po_0p35, so the schematic does
too.

Test multiplexer layout
-----------------------

The multiplexer's own row is the current that reaches avg in normal mode with the tavg pad at 0 V and
at vdd, gmin at 1e-15. It is 0.0004 pA at tt and 0.061 pA at ff_hot and fs_hot, and it is avg's own
junction leakage: the pad's share, the difference between the two pad levels, stays below 1e-17 A,
because the T-switch holds its middle node at env_sel. The metal 1 links between the n and p switches
cross the tap strips between the rows, so those strips are drawn on local interconnect only.

Model: pseudo-resistor sweep of the drawn averager
--------------------------------------------------

With the averaging filter extracted, the model bench failed at ss_cold for three of its four coil and
depth cases, because the model's average never rose past about 0.17 V from power-up. The
pseudo-resistor's sweep, run on the whole filter with the follower's tail off, failed to converge at
0 C, fell back to transient operating points and gave currents of picoamps to tens of nanoamps with
the wrong sign. With the tail off the follower's stack floats, and at 0 C its leakage is far below what
Newton iteration resolves. The sweep now runs on the pseudo-resistor's two devices alone, taken from the
averaging filter's netlist, with the well diodes, and at first stopped with an error if gmin or source
stepping failed at any point (see Convergence path of the pseudo-resistor's sweep). The first such sweep kept the 1e15 Ohm shunt of every node, and at ss_cold and
0.5 V peak it failed in the same way, with 0.2 nA on a false branch of the pair's middle node. Without
the shunt, and with gmin at 1e-15, the sweep converges at every point in femtoamps. The capacitance on
avg is still taken from the whole filter.

Convergence path of the pseudo-resistor's sweep
-----------------------------------------------

CI failed on a clean clone on another machine of the same kind, although it passed here. The model bench
stopped at ss_cold, 0.5 V peak and 30% depth, because that host's ngspice logged "Dynamic gmin stepping
failed" and then "True gmin stepping completed" for the pseudo-resistor's sweep, and the bench refused any
log that held the words "stepping failed". The sweep had converged. The convergence path of one deck
differs between hosts, so the bench now judges the result: every point of the sweep must be present, on
its voltage and finite. A first version also refused ngspice's words for an abandoned analysis
(aborted simulation, iteration limit), but those are words of the same host-dependent path, and an
abandoned sweep already leaves points missing, so the log is not read. A sweep that reached its points
through any stepping aid is taken. The same run showed that the check target stopped at the first configuration that failed, so
test_mux was never judged there. make check now runs every configuration and fails at its end if any
failed.

Lone 2 us notch at the low end of the coil range
------------------------------------------------

A single 2 us notch at 30% depth after 20 us of carrier gave no pulse at ss_cold and 0.5 V peak, and
0.77 us at fs_cold, with the five blocks extracted. The locked pattern passed only because its 2 us notch
follows a 10 us notch. At 0 C and 0.5 V peak the envelope idles near 157 mV and falls at the bleed's
0.076 V/us, so it crosses a falling trip 75 mV below the average about 1.1 us into the notch and
reaches only 30 to 40 mV of overdrive before the carrier returns. The comparator then needed 1.9 us at
20 mV of overdrive, because each latch node of pfet_01v8 units swings 0.8 to 0.9 V. Fewer inn units or
a smaller hold capacitor recover the short notch alone, but the first brings the rising trip toward the
average so that the deep 3 us notch at ff_hot is released after 4 us, and the second raises the ripple
past 25 mV.

The latch was rebuilt from pfet_01v8_lvt units, which sit 0.3 to 0.55 V below vdd, so the latch nodes
swing about half as far. Low-threshold units of l = 2 um spread the hysteresis from 9.6 mV at fs_hot to
29 mV at ss_cold at the landed 5/4 ratio, because at fs_hot they run with only 0.2 to 0.25 V of gate
drive and the latch swings about 0.15 V (see Hysteresis of a low-threshold latch). Units of l = 3 um at a
4/3 ratio, three diode and four cross-coupled units a side, hold it within 19 to 38 mV. The tail went
from seven to nine bias units and the sinks to nine on foldl and ten on foldr, whole units, so the extra
sink on foldr moves both trips toward the average and the half-width unit is gone. The comparator now
switches in 0.59 to 1.16 us at 20 mV of overdrive, extracted. The records of the four attempts are in
runs/short_notch/.

Hysteresis of a low-threshold latch
-----------------------------------

With the latch of 0.42 by 2 um pfet_01v8_lvt units at the 5/4 ratio, the ramp bench gave 9.6 mV of
hysteresis at fs_hot against the specification's 15 mV, and raising the ratio to 3/2 took ss_cold to
49 mV against 45 mV. At fs_hot the on side of the latch sits only 0.2 V below vdd and the off side about
50 mV below it, so the off side's cross-coupled units leave saturation and the latch flips back before
the current ratio that sets the hysteresis is reached. Longer units need more gate drive for the same
current, which narrowed the spread from a factor of three to a factor of two. l = 3 um was kept, as
l = 4 um slowed the release at ff_hot by about 0.1 us.


Top level: shield under the coupling plate
------------------------------------------

The vss line that shields the channel's wires from C1's bottom plate (rf) was first drawn 0.3 um below
the plate's south edge, the plain metal 3 spacing. Magic found three errors: a plate wider than 3 um
needs 0.4 um to other metal 3 (met3.3d), and metal 3 of another net must keep 1.34 um from the MIM layer
(capm.11), whose edge lies only 0.2 um inside the plate's. The shield now runs 1.375 um below the plate,
with its top edge 1.575 um from the MIM layer, and the channel's tracks below it keep their places, so
pbias on the lowest track is still more than 10 um from rf.

KLU operating point failing under a fault
-----------------------------------------

With the whole macro extracted, the planted fault of a one-unit bleed left the notch bench without a
figure at fs_cold, 0.5 V peak and 30% depth. The preset's operating point with KLU failed every stepping
method, and the transient fallback left avg at 483 mV over an env of 174 mV, so the bench refused the
preset and the fault counted as not caught. The default solver converged on the same deck to an avg
2.9 mV above env. The benches now run the operating point with KLU and, where avg lands more than 50 mV
from env, once more with the default solver, and the preset is still refused if both fail.

Results table naming the leaves on the whole macro
--------------------------------------------------

The first results table written from a run on the drawn top level named the five leaf cells in the
Netlist column of every row, because the generator listed every cell with a layout key. The rows whose
benches instantiate regenslicer now read "whole macro extracted", found from the benches' decks, and the
block benches read "blocks extracted alone".

Preset of avg at the slow crossing with low passives
----------------------------------------------------

At the crossing of slow transistors with low resistance and capacitance (1.62 V, 0 C), the pattern bench
at 0.5 V peak and 30% depth on the whole extracted macro gave no figure. The operating point that
presets avg failed every stepping method with KLU and with the default solver, and left avg at 491 mV over
an env of 134 mV, so the bench refused the preset. A third try with 100 gmin and source steps left avg at
1.76 V. The crossing is listed in runs/crossings.md and is not mended. The 3 us notch at 0.7 V peak and
100% depth at the same crossing gave one pulse of 3.57 us.

Clock slicer: trip point and idle leakage
-----------------------------------------

With a standard-threshold input pfet the current-limited inverter tripped 0.2 V below mid-supply, away
from the divider's bias, so the input pfet is a pfet_01v8_lvt and all four stacked devices are 0.42 by
1 um, which keeps the trip within 0.11 V of mid-supply at the five corners. At 0.15 um the output pfet
leaked 20 nA at ff_hot with clk held low, and the upper divider switch about 2 nA, so both are 0.35 um
long. With tx_en low the inverter's input floated near vdd, and the carrier at the divider's end then
pumped about 1 nA into vdd through the upper switch. An nfet now pulls the divider's upper end to vss
while tx_en is low, so the input rests at 0 V and the divider still carries no current.

Logic through the stock flow
----------------------------

The platform's metal-5 straps do not fit a 30 um core (PDN-0185), so the logic has its own grid of
metal-1 rails and metal-4 stripes. The clock uncertainty of 0.5 ns applied to hold made the flow insert
18 hold buffers, and the hold uncertainty is now 0.05 ns, with none inserted. The port buffers came out
as clkdlybuf4s15 delay cells, and BUFFER_PORTS_ARGS now asks for buf_2. The router leaves its DRC and
antenna reports empty when clean, so the flow bench requires both files and takes the counts from the
router's log, failing where either is missing.

Logic in the transient
----------------------

The routed logic typed out on the kit's SPICE cells (619 transistors) costs 17 to 23 s a simulated
microsecond on one core, so a 100 us answer takes over 30 minutes and ten of them cannot run in CI. At
reltol = 1e-3 the cells ran 3.3 times faster but miscounted, so the benches keep 1e-4. The logic
therefore runs in Icarus through d_cosim on the same routed netlist, with the kit's buf_2 on transistors
between it and the switch, at 0.04 s a microsecond. An adc_bridge with two thresholds passed x to
Icarus, and a clk edge through x counted twice, so the bridge has one threshold at mid-supply. Icarus'
image runs one analysis per ngspice process ("This VVP simulation has already run"), and every receiver
deck runs three (the pre-run, the operating point of the preset and the main run), so the uplink bench is
a command that runs its preset and its answer as two decks. Holding the transistor netlist idle beside the
receiver in every receiver deck instead made the idle bench take 368 s against 107 s, so the receiver's
own benches do not carry load_modulator yet. With 100 ns edges on the controller's tx_en, the uplink at
fs_hot stopped inside tx_en's fall on a time reversal in Icarus' shim, because ngspice rejected a step
that Icarus had already taken. The controller's edges are now 1 ns, as a logic gate gives, and every
corner completes.

Transmit power bench on the kit's cells
---------------------------------------

A bench of load_modulator answering on the carrier, with its logic as the routed netlist on the kit's
SPICE cells and clocked by the clock slicer, was written for the project's row tx_power. At tt its
switch's gate stayed low for 3 us after the counter started, where it should have toggled after eight
carrier periods. The release register's output sat at 1.1 V before a clock edge and fell on the edge, as
if the flip-flops passed data on both edges, although the same netlist counted correctly in Icarus and, in
an earlier timing run, on the kit's cells behind an ideal clock source. The cause is not found, so the
bench was not committed and tx_power stays open in signoff/pending.

dout high after a supply ramp with the carrier present
------------------------------------------------------

With vdd ramped from 0 in 10 us while the unmodulated carrier was already on, dout went high with no
notch at tt (from 43 us to the end of a 1.2 ms run) and at ff_hot with 0.7 V peak (for about 10 us), on
the whole macro extracted. avg rose with vdd during the ramp, at about a quarter of it, through the
follower's feedback gates over their wells on vdd and the comparator's inn units, and the pseudo-resistor
and the tail's charge lifted it further while env stood at its unloaded level with the bleed still off.
The follower could not pull it back, because its mirror gate dg charged at only about 1 mV/us from the
input unit's current and its sink is a ninth of the tail by design. At the hot corners a second cause
showed: the comparator's sink bias took about 30 us to charge from one bias unit after the reference
started, and until then its output stage floated and dout sat high with avg at env.

The averaging filter now ties avg to its input through an nfet (hold) while a mirror unit on dg carries
less than a pull-up of eight pfet units on pbias, so the follower takes over from avg = in once dg is
within 13 to 22 mV of its level. A 4 x 4 um MIM capacitor from hold to vdd lifts hold during the ramp,
before the reference gives the pull-up its current. The first version of the hold left avg 19 to 29 mV
above env for milliseconds after the release, because the follower's output stack had floated up towards
avg while dg was low, and its current then lagged dg by hundreds of microseconds. An nfet on hold now keeps
the stack's top node low while hold is high. The comparator gained a kick that lifts its sink bias as soon
as the reference starts, and stops when two sink units on the kick node outrun half a bias unit. Tying avg
to the reference's start-up node instead was tried first, and that node stays low until the last 2 us of
the ramp. The supply ramp bench (row ramp_stray) now gives no stray time at the five corners and both coil
levels, and the trials and runs are in runs/supply_ramp.md.

Lone 2 us notch under mismatch
------------------------------

A lone 2 us, 30% notch at ss_cold and 0.5 V peak, after a lone 3 us notch, gave no pulse in 3 of 30
fixed-seed mismatch samples on the landed circuit and in 1 of 30 after the supply ramp's repair, whole
macro extracted. The short_notch rows run without mismatch, and the only mismatch run measured the trip
at tt, not whether a short notch reaches it at the cold slow corner. There the envelope falls at the
bleed's slowest rate and ends a 2 us notch only about 35 mV past the nominal falling trip, and the trip's
random offset takes up the rest. A half sink unit on foldr, two more tail units with a sink unit on each
side, and a third of a bleed unit more were tried. The first let the other tail of the offset's spread
hold dout high past the notch, the second moved the trips away again, and the third held every sample
but lowered the idle envelope at fs_cold to 124 mV against its floor of 130 mV. None was kept, and the
row short_notch_mismatch stays open (runs/short_notch_mismatch/).
