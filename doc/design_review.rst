Design review
=============

The plan was reviewed before design work by reworking concrete cases through it (headroom, range,
stability and start-up at the worst corner, the benches' sequences and their CPU time) and recomputing
its budgets. A second review of the plan added the cases S1 and S2. A third review, of the first circuit
run at the kit's skews, added the cases C1 to C7. A fourth, of the plan for drawing the other four blocks
and the top level, added the cases D1 to D4. Runs of the drawn blocks outside their own rows added E1 and
E2, and runs of the drawn macro E3 and E4. The review of the plan for the load modulator added M1 to M5,
and a reading of its datasheet added M6. The table keeps each failing case, its severity, the fix, and
the test or run that covers it.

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
     - The top level is drawn (layout/regenslicer.tcl) with no aggressor beside or across a victim, and
       the macro's cell in the sign-off has its layout, so every deck that instantiates regenslicer
       simulates the flat extraction of the whole macro, the coupling between the blocks' wires
       included. The top level's own analog configuration judges its DRC, LVS and extraction and the
       carrier's ripple on the bias nets.
     - every transistor row of the macro's configuration at the five corners on the whole macro
       extracted; pbias_ripple and nbias_ripple in signoff/top_level.toml, with the planted layout fault
       tests/faults/pbias_beside_rf.patch
   * - C1
     - At fs, 1.62 V, 0 C the 8-bit pattern at 0.5 V peak and 30% depth lost all five notches and the
       3 us notch gave no pulse. The envelope idled at 89 mV and the falling trip at a 0.1 V average lay
       0.3 mV below it, with 1.5 mV of hysteresis. The three corners then in use never visited the skew.
     - serious
     - The corners fs_cold and fs_hot (fs section, 1.62 V, 0 and 70 C) were added, and the ramp rows run
       at a forced average of 0.1 V as well. The comparator and the envelope were mended (C2, C3).
     - pattern, notch and ramp rows at the five corners
   * - C2
     - In test mode the average is forced, so no envelope change helps at 0.1 V. With the pair's well
       on vdd, the drain side has to give the headroom, and wider loads alone left 9.6 mV of hysteresis at
       fs_hot.
     - serious
     - A folded input. The pair's drains sink into long nfet_01v8 units held near 0.15 V by
       nfet_01v8_lvt cascodes, and the latch is built from pfet_01v8 units on the folded branch.
     - ramp rows at 0.1 V at the five corners; row comparator_headroom (inp's source-drain voltage with
       its gate at 0 V, comparator bench, five corners)
   * - C3
     - With the envelope idling at 84 to 89 mV at fs_cold, a falling trip 73 mV below it sits near vss,
       and a 12 mV offset puts it below, where no notch reaches it.
     - serious
     - The idle envelope at 0.5 V peak is at least 0.13 V at every corner, from a wider clamp and a larger
       coupling capacitor. The top at 0.7 V peak in the sf section at 1.62 V stays under 0.8 V.
     - row envelope_floor (envelope bench, five corners); the envelope bench at the sf crossings, recorded
       in runs/crossings.md
   * - C4
     - The averager's DC error was 5.37 mV at fs_cold against 5 mV.
     - moderate
     - The follower's mirror diode is stacked like its output and the input unit is 9% wider.
     - row average_dc at the five corners
   * - C5
     - The latch nodes carried unequal capacitance (five input drains against one), so the rising delay
       exceeded the falling one by 0.36 us, and extraction would widen the gap.
     - moderate
     - In the folded comparator both latch nodes carry the same devices, and the 1 : 5 drains sit on the
       low-impedance folding nodes. The two delays lie within 0.06 us of each other with the comparator extracted.
     - row comparator_skew (comparator bench, five corners, extracted); row pulse_width at the five
       corners
   * - C6
     - The benches started avg at the pre-run's envelope, so the follower's DC error never reached the
       pattern rows.
     - moderate
     - avg starts at the follower's own DC output for the pre-run's envelope, an operating point of the
       averaging filter with gmin at 1e-15.
     - pattern and notch benches; the long run at fs_cold in runs/average_preset.md
   * - C7
     - The comparator delays in the design notes came from a block bench that was not kept.
     - minor
     - The comparator bench is kept and prints both delays at 20 mV of overdrive.
     - comparator bench, rows comparator_skew and comparator_headroom
   * - D1
     - The averager's schematic held two kit well diodes (pd2nw on in and on avg) that Magic does not
       extract, so LVS of the drawn averager would find two devices that the layout lacks, and once every
       row simulates the extraction the well leakage on avg would leave every row.
     - serious
     - The schematic that LVS compares holds no well diode. The same diodes, sized from the drawn wells,
       are in benches/average_wells.spice, which the averager, pattern, notch and long-average benches and
       the model's averager runs include on env_sel and avg.
     - the averaging filter's own configuration (LVS matched, average_dc at the five corners with the
       diodes in); average_dc of the macro at the five corners
   * - D2
     - The series diode's contact rows, strapped in metal 1 along its 14 um width, put 1.5 to 2 fF between
       pump and env, and each femtofarad adds about 4 mV of ripple at 0.7 V peak. With full-length
       contact rows the drawn detector still had 1.15 fF between them, and envelope_ripple reached
       25.1 mV at ff_hot in the macro's envelope bench.
     - serious
     - The series diode's contacts cover only the middle fifth of each row, pump's metal leaves upward and
       env's downward, so the two nets share about 0.6 fF. The hold capacitor and the bleed are unchanged.
     - envelope_ripple on the extracted detector alone and in the macro, five corners
   * - D3
     - The two planted circuit faults patched only the schematics. Once the envelope detector and the
       reference are drawn, every row simulates the unchanged layout, so neither fault would be caught.
     - serious
     - Each fault makes the same slip in the schematic and in the block's layout script (xb2 left out of
       both, xsd's gate on pbias in both) and is built with make layout, so LVS still matches and the
       extraction carries the slip.
     - the faults check of the macro's configuration
   * - D4
     - Drawing the top level removes the wire-load estimates from the macro's netlist, so the model's
       notch on the transistors would run on a macro with no wiring between the blocks while the binding
       rows see the drawn routes.
     - serious
     - The model bench lists the top level in its cell, so its notch on the transistors runs on the flat
       extraction of the whole macro, the netlist that the binding rows use, and its block runs on the
       blocks' own extractions.
     - model_agreement at the five corners, whole macro extracted; the power-up run in runs/powerup.md
   * - E1
     - A lone 2 us notch at 30% depth after 20 us of carrier gave no pulse at ss_cold and 0.5 V peak and
       0.77 us at fs_cold, with the five blocks extracted. The envelope's drop in the notch barely passed
       a falling trip 75 mV below the average, and the comparator needed 1.9 us at 20 mV of overdrive at
       0 C. The locked pattern passed only because its 2 us notch follows a 10 us notch.
     - serious
     - The latch is built from pfet_01v8_lvt units of 0.42 by 3 um, three diode and four cross-coupled a
       side, which swing half as far, with nine tail units and sinks of nine and ten units. The comparator
       switches in 0.59 to 1.16 us at 20 mV of overdrive, and the rising trip stays about 50 mV below the
       average at ff_hot, so the deep 3 us notch is still released within 3.51 us.
     - rows short_notch and short_notch_width (notch bench with width = 2, 30% and 100% depth, 0.5, 0.6
       and 0.7 V peak, five corners, extracted); runs/short_notch/
   * - E2
     - The model bench refused any log holding "stepping failed", and on another host of the same kind
       ngspice reached the same converged sweep through true gmin stepping after dynamic gmin stepping
       failed, so CI failed there. The check target then stopped at the first configuration that failed.
     - serious
     - The bench judges the sweep's points alone (all present, on their voltages, finite), and reads no
       words of the log. make check runs every configuration and fails at its end.
     - pytest of the sweep check on a converged, an aborted and a short sweep (tests/cases/pseudo_*);
       CI on a clean clone
   * - M1
     - Nothing judged the modulator's strength: a weak load switch would still be decoded by relative
       thresholds, and the duty cycle, the power while transmitting and the receiver after an answer had no
       row.
     - serious
     - The load modulator's main function, start-up, logic bench and slack are rows of the specification,
       and its budgets become project rows (modulation index, rf index, transmit power, duty cycle, the
       receiver after an answer), with a missing bit counted below 5% of the source current.
     - modulation bench (mod_index, rf_index) and uplink bench (uplink, after_answer, clock_duty) at the
       five corners and both coil levels; tests/test_uplink.py decodes a weak record
       as missing bits. tx_power is not built (signoff/pending)
   * - M2
     - A modulator added to regenslicer's schematic would not match the receiver's drawn layout, and
       dropping the layout key would take every binding row off the extracted receiver.
     - serious
     - load_modulator is a second hard macro sharing rf, vdd and vss, and benches of the answer instantiate
       both tops.
     - uplink bench, both macros on one rf with the receiver extracted. The receiver's own rows do not
       yet carry load_modulator beside them (signoff/pending)
   * - M3
     - A phase register loaded at count 0 leaves a one-period sliver in mod on a change of tx_data.
     - moderate
     - The phase register loads on the edge where the count wraps from 127 to 0, and the logic bench fails
       on any mod level shorter than eight carrier periods.
     - logic bench, and the planted fault tests/faults/phase_loaded_at_zero.patch, caught by logic_bench
   * - M4
     - bit_clock taken from the counter sits high through reset, so the first bit has no rising edge.
     - minor
     - bit_clock is registered, low in reset and high for the first half of each bit period.
     - logic bench and its reset test (logic_bench, logic_reset)
   * - M5
     - A clock slicer biased by a pseudo-resistor drifts while tx_en is low and takes milliseconds to
       recover, so no clock would come within 2 us of tx_en.
     - serious
     - The slicer's input is biased near mid-supply by a res_high_po divider of about 2 MOhm a side,
       switched by tx_en.
     - clock_start and clock_duty on the uplink bench at the five corners and both coil levels
   * - M6
     - While tx_en is low the carrier drives the slicer's input below vss, beyond the 1.8 V devices'
       rating, yet the datasheet's rating sentence read as covering both macros.
     - minor
     - The sentence names regenslicer, and the overstress is stated.
     - datasheet, Load modulator
   * - E3
     - After a 10 us supply ramp with the carrier on, avg rose with vdd and the follower could not sink
       it, so dout stayed high.
     - serious
     - A hold ties avg to in until dg charges; a kick on the comparator's sink bias.
     - row ramp_stray
   * - E4
     - A lone 2 us, 30% notch at ss_cold, 0.5 V peak is missed by 1 of 30 mismatch samples.
     - serious
     - None kept after three attempts; listed open.
     - row short_notch_mismatch
