Design review
=============

The plan was reviewed before design work by reworking concrete cases through it (headroom, range,
stability and start-up at the worst corner, the benches' sequences and their CPU time) and recomputing its
budgets. A second review of the plan added the cases S1 and S2. The table keeps each failing case, its
severity, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the series diode's bulk at env, the pumped node swings 0.7 to 1.1 V below env every cycle and
       forward-biases the drain junction, which clamps the doubler near 0.35 to 0.43 V; in an isolated
       p-well that junction is also the emitter of a vertical npn fed from vdd.
     - serious
     - The series diode sits in the substrate with its bulk at vss, 20 um wide against the body effect of
       env. The isolated p-well was built first, with its p-well and deep n-well diodes and three vertical
       npn units in the schematic, and was dropped after env drifted up to 1 V with no carrier (see the
       design notes). The clamp diode stays in the substrate.
     - rows envelope_level and envelope_well of the envelope bench, at 0.5 and 0.7 V peak, three corners
   * - R2
     - The pseudo-resistor alone cannot set the average: below about 0.8 V it conducts only through its
       junctions, 1e13 to 1e17 Ohm, so a picoamp of leakage holds avg 0.15 to 0.46 V below env at 70 C and
       avg takes seconds to days to settle after power-up.
     - serious
     - A tracking follower with a pfet_01v8_lvt input pair runs in parallel with the pseudo-resistor and
       C_avg, tail from pbias. Well diodes of high-impedance nodes are in the schematic, and benches that
       judge leakage set gmin to 1e-15.
     - rows average_dc, average_settling, average_train (averager bench), follower_margin and
       follower_offset (follower bench)
   * - R3
     - A bound on the standard deviation of the trip shift passes 29 samples at 5 mV and one at 22 mV,
       which the specification fails, and misses a shift of the mean.
     - serious
     - Each sample's falling trip is compared with the mismatch-free one of the same sample run
       (alterparam mc_mm_switch=0 and reset), and every magnitude must be under 20 mV.
     - row random_offset, offset bench, 30 samples at tt
   * - R4
     - At t = 0 the carrier is off while avg is preset high, so dout is high for about 1 us and every
       pattern row would count an extra pulse.
     - moderate
     - The pumped node, env and avg start from a short pre-run of unmodulated carrier. Pulses are counted
       from 10 us, and a dout high there counts as an extra pulse.
     - tests of the pulse counter with records that start high and that are high at 10 us; pattern bench
   * - R5
     - With the 2 us notch first, no short notch ever followed a long deep one.
     - moderate
     - Notch widths 3, 10, 2, 6 and 10 us, so a 2 us notch follows a 10 us notch 6 us later.
     - pattern bench, row pattern_strong
   * - R6
     - With nfet_01v8 loads at ff_hot the comparator's input pair leaves saturation below about 0.31 V,
       near the lowest falling trip.
     - moderate
     - nfet_01v8_lvt loads, and the ramp rows run at vavg = 0.4 V.
     - ramp bench at vavg = 0.4 V, three corners
   * - R7
     - settle_us measured from the end of the ramp is negative when the reference settles during it.
     - moderate
     - settle_us is 0 when the current settled during the ramp.
     - tests of the settling measure (settled before the end, after it, never)
   * - R8
     - A ramp deck with the carrier on runs 400 us of 13.56 MHz, about 40 minutes of CI.
     - moderate
     - No carrier in test mode, because the tester supplies vdd.
     - wall time of the ramp bench and of the whole CI run, recorded in runs/
   * - R9
     - The fast-nfet, slow-pfet skew was called fs; in the kit's parameter files it is the section sf.
     - minor
     - Crossings are named by what they do.
     - crossing runs, recorded
   * - S1
     - If the start-up fails, the reference sits at a few picoamps after the ramp, constant at constant
       vdd, so a settling time taken against its own final value is about 0 and passes.
     - serious
     - The startup bench runs a twin macro at constant vdd, pushed into its live state by a pulse on pbias,
       and the settling measure takes the final value from the twin. A ramped current that does not end
       within 10% of it fails the measurement.
     - startup bench; tests of the settling measure with a current stuck near zero and one settled at half
       the live value
   * - S2
     - The extracted rows are judged on the leaf blocks only, so a coupling of 15 fF between dout and
       env_sel in the top-level routing (about 25 mV on env_sel at each dout edge) would go unseen.
     - serious
     - The top level's own analog configuration runs the pattern, notch and ramp rows at every corner on
       the netlist extracted from the whole macro, coupling capacitance included.
     - not built yet: the layout does not exist; listed in signoff/pending
