regenslicer datasheet
=====================

Description
-----------

regenslicer is an ASK demodulator hard macro for a battery-free 13.56 MHz tag on SKY130. It rectifies
the coil voltage into an envelope, compares the envelope with its own running average less a designed
offset, and drives dout high while the carrier is notched. Because the threshold follows the average,
it tracks the coupling, and an unmodulated carrier never crosses it, also after a supply ramp with the
carrier present. The macro draws about 1.2 uW from 1.8 V and needs no trimming.

::

                    env              env_sel
   rf --> envelope_detector --> test_mux --+----------------------> comparator --> dout
                ^ nbias         ^  ^  |    |                        inp  ^ inn   ^ pbias
                |            test tin |    +--> averaging_filter --------+       |
                |                     |            ^ pbias  avg |                |
                |     tavg <----------+---- (avg, test mode) ---+                |
                |                                                                |
          beta_reference -------------------------------------------- pbias ----+

The envelope detector is a two-stage Dickson doubler of diode-connected nfet_01v8_lvt with MIM
capacitors. A bleed sink mirrored from the reference discharges the 0.17 pF hold capacitor, so env falls
at 0.08 to 0.19 V/us when the carrier is notched. The averaging filter is a back-to-back pfet_01v8
pseudo-resistor into about 3.8 pF, with a nanoamp follower in parallel that sets a time constant of 0.3 to
0.5 ms. The follower sources about eight times more current than it sinks, so a notch pulls the average
down by only a few millivolts. The comparator has a folded pfet_01v8_lvt input pair whose average-side
device is five times wider, which puts the falling trip point 74 to 80 mV below the average, and a latch
of equal pfet_01v8_lvt units that adds 19 to 38 mV of hysteresis and switches in 0.59 to 1.16 us at 20 mV
of overdrive. A beta-multiplier reference on res_high_po biases
every block, and a transmission-gate multiplexer gives a tester access to the comparator.

Pins
----

The macro is 183.7 by 139.7 um (25,665 um2). Positions are in um from its lower left corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Position
   * - rf
     - input
     - coil node, 0.5 to 0.7 V peak at 13.56 MHz, referred to vss
     - west edge, metal 3, the coupling plate's edge from y = 91.3 to 139.7
   * - dout
     - output
     - data, high while a notch is detected, drives one sky130_fd_sc_hd flip-flop input
     - east edge, metal 2, y = 20.0
   * - test
     - input
     - static test select, high for test mode, 1.8 V logic
     - south edge, metal 3, x = 13.6
   * - tin
     - input
     - tester's DC ramp, routed to the comparator's envelope input in test mode
     - south edge, metal 3, x = 10.72
   * - tavg
     - inout
     - average node, forced by the tester in test mode
     - south edge, metal 3, x = 2.08
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - west edge, metal 2, y = 80.9
   * - vss
     - supply
     - ground and substrate
     - south edge, metal 4 strap across the whole width, y = 0 to 1.2

RF input
--------

The coil's tank must be tuned with the macro's own input in place. rf_input drives rf from a stiff sine
at 13.56 MHz on the whole macro extracted, and takes the pin's admittance from the fundamental of its
current over the last 40 carrier cycles of 30 us. The input is a capacitance of 0.15 to 0.18 pF in
parallel with a resistance of 2 to 6 MOhm, which carries the rectifier's loss. The figures below are from the CI run of 6ad588b.

.. list-table::
   :header-rows: 1

   * - Corner
     - Capacitance, 0.5 / 0.7 V peak (fF)
     - Parallel resistance, 0.5 / 0.7 V peak (MOhm)
   * - tt
     - 167.4 / 161.2
     - 3.49 / 4.50
   * - ss_cold
     - 176.9 / 169.7
     - 4.45 / 5.67
   * - ff_hot
     - 156.9 / 152.1
     - 2.15 / 2.40
   * - fs_cold
     - 182.4 / 174.8
     - 4.08 / 5.19
   * - fs_hot
     - 180.4 / 173.1
     - 3.20 / 4.10

Against the 1.5 uH coil, a change of 30 fF in the macro's input moves the tank's resonance by about
0.02%, and the lowest parallel resistance, 2.1 MOhm, is about 800 times the tank's own 2.55 kOhm, so
it costs the tank's Q well under 1%. The benches tune the tank for 0.15 pF of macro input,
and their source is scaled so that the rf peak lands on its set level within 2%.

Operating conditions
--------------------

regenslicer is built from the kit's 1.8 V devices, MIM capacitors and res_high_po resistors, and every
terminal voltage of regenslicer must stay within the kit's rating for those devices. No stress or lifetime run was made,
so no absolute maximum ratings beyond the kit's own are given.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply, vdd
     - 1.62 to 1.98 V
   * - temperature
     - 0 to 70 C
   * - rf peak, held by the tag's shunt limiter
     - 0.5 to 0.7 V
   * - notch depth
     - 30% to 100% of the carrier amplitude
   * - notch width
     - 2 to 10 us, with 100 ns edges
   * - dout load
     - one sky130_fd_sc_hd flip-flop D input and about 8 fF of wire
   * - test
     - held low in normal operation

Electrical characteristics
--------------------------

Every row of the specification and every row of the project's own is listed with its limit and its
figures at each corner. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high resistance and
capacitance), ff_hot (1.98 V, 70 C, low resistance and capacitance), fs_cold and fs_hot (the kit's fs
section, slow nfet and fast pfet, at 1.62 V, 0 and 70 C). Where a row runs at several coil levels,
depths or forced averages, the cell gives the least and the greatest figure. Rows of 30 mismatch samples
run at tt only.

Every transistor row whose bench instantiates the macro (pattern, notch, ramp, offset, idle, startup,
rf_input and the model's notch) is simulated on the flat extraction of the whole drawn macro
(capacitance only), with the coupling between the blocks' wires, and is marked "whole macro extracted".
The block benches (envelope, averager, follower and comparator) run each block's own extraction with
estimated loads on its ports, and are marked "blocks extracted alone". signoff labels a status "on the
schematic" where the bench also holds the kit's flip-flop as the output load, which is simulated from its
SPICE netlist. Model rows come from the Python model, whose parameters are taken from block runs at the
same corner on the extracted blocks. The load modulator's rows name their netlists in the same column:
its blocks run on their schematics beside the whole extracted receiver.

.. include:: characteristics.rst

envelope_level is recorded as out of reach with these diodes (the design notes, Envelope level of the
MOS doubler), and envelope_floor holds the level that the slicing needs. offset_sigma, the project's
budget for the falling trip's random offset, is missed at 4.64 mV on the whole macro (5.22 mV with the
blocks extracted alone), while the specification's random_offset
row holds with a largest sample of 8.5 mV. The low-threshold latch that the lone 2 us notch needs raised
the sigma from 4.25 mV, and larger standard-threshold latches met the budget but slowed the comparator too
much for the pattern at the cold corners (the design notes, Random offset of the folded comparator and
Lone 2 us notch at the low end of the coil range). Both rows stay open in signoff/pending, as does
short_notch_mismatch (see Short notch). The load
modulator's rows are under Load modulator below.

Normal operation
----------------

After the carrier comes on with vdd already up, env rises within a few microseconds and the average
follows, at up to 0.5 to 0.9 mV/us on a 0.2 V step but at only 0.1 to 0.4 mV/us over the low levels of
power-up at 0.5 V peak and ss_cold. Bits are recovered once the average has come within the falling trip
of the envelope, 0.14 to 0.83 ms after the carrier comes on (model figures below, and runs/powerup.md on
the transistors).

When vdd itself ramps up with the carrier present, as it does on a battery-free tag, the averaging
filter ties avg to env_sel until its follower's mirror has charged, because during the ramp avg is lifted
through the follower's and the comparator's gate capacitance to their wells on vdd, and the follower
cannot sink it back quickly. The tie (hold) is released once the mirror gate is within about 20 mV of its
level, 0.18 to 0.43 ms after a 10 us ramp in the trial runs, and notches in that time give no pulse. After
a 10 us supply ramp, dout stays low from the ramp's end, and a 3 us notch at 1.1 ms gives one pulse of
2.61 to 3.26 us, at every corner and at 0.5 and 0.7 V peak (row ramp_stray, whole macro extracted,
runs/supply_ramp.md). At tt and 0.5 V peak, ramps of 100 us and 1 ms gave no stray time either, and one
pulse for a notch 1.1 and 0.5 ms after the ramp's end (2.81 and 3.27 us).

A notch pulls env down by the bleed
until it crosses the falling trip, and dout rises after the comparator's delay. When the carrier returns,
env recharges within about a microsecond, and dout falls once env has risen past the rising trip and
the comparator's release delay has passed. The pulse is therefore longer than the notch at full depth,
where env falls far, and a little shorter than it at 30% depth. The shortest notch is the hardest case,
because env falls at the bleed's rate and must pass the falling trip and give the comparator time to
decide before the carrier returns. Its figures are in the section Short notch below.

.. image:: pattern_tt.png

The pattern bench at tt, 0.5 V peak and 30% depth (rf, env, avg and dout), on the whole macro extracted.

.. image:: pulse_width.png

Pulse width against notch width, from the pattern bench's 2, 3, 6 and 10 us notches at every corner.

.. image:: envelope.png

Idle envelope against the rf peak. The lines are the model's level, found from the detector's currents
measured at each corner, and the dots are the transistors' level at the end of the notch bench's
pre-run. The pre-run stops before env has fully settled, which accounts for most of the few millivolts
between the two.

Short notch
-----------

A lone 2 us notch after 20 us of carrier, the shortest notch of the specification's range with no
longer notch before it, gives exactly one pulse at every corner, coil level and depth (row short_notch).
Each cell below gives the pulse width in microseconds from the transistors, with the whole macro
extracted (row short_notch_width, at most 1.0 us from the notch's width), then from the model, whose
bench runs at 0.5 and 0.7 V peak only. The tightest case is ss_cold at 0.5 V peak and 30% depth, where
the envelope idles at about 156 mV and falls at the bleed's slowest rate.

Under mismatch that case is not always met. A lone 2 us, 30% notch at ss_cold and 0.5 V peak, after a
lone 3 us notch, is missed by some mismatch samples: 1 of 30 fixed-seed samples gave no pulse for it
(the other 29 gave 0.54 to 1.86 us), whole macro extracted. The falling trip's random offset
takes up the margin that the slow envelope fall leaves, and the row short_notch_mismatch stays open in
signoff/pending with three recorded attempts (runs/short_notch_mismatch/).

.. include:: short_notch.rst

Test mode
---------

With test high, the multiplexer disconnects env, connects tin to env_sel (the comparator's envelope
input) and connects the average node to tavg. The tester supplies vdd, leaves rf idle, forces tavg and
ramps tin, and reads dout at DC.

The procedure for each forced average is as follows:

1. Hold test high, force tavg to the average under test (0.1 to 0.9 V), and start tin 50 mV above it.
2. Ramp tin down to 150 mV below the average and back at 1 mV/us, recording time, tin and dout.
3. Write the record as a text file with a header line and three columns (time in seconds, tin and dout
   in volts), rising in time.
4. Run ``python3 -m regenslicer.ramp trips RECORD --vdd VDD --vavg AVERAGE``. It prints the falling and
   rising trip points, trip_fall_mv (the average less the falling trip) and hyst_mv (the rising trip less
   the falling one). A record that holds only one leg, that never switches, or that is truncated or
   garbled is refused with an error.

The limits are 40 to 100 mV for trip_fall_mv and 15 to 45 mV for hyst_mv. At 1 mV/us the comparator's
delay moves each trip about 2.5 mV past its static level (the model's figure at tt), and the trip figures
of this datasheet include that lag.

.. image:: trips.png

Trip points and hysteresis through the test mode against the forced average, at every corner.

Model
-----

regenslicer/model.py is the behavioural model of the macro. It is used for records too long for the
transistors (bit error rate, power-up with the carrier, coupling drift). Its equations are:

- Tank: the rf peak follows the source's modulation as a single pole with the loaded tank's time
  constant, 0.132 us.
- Doubler: the pump node sits at its mean plus 97% of the rf peak times cos(phase). The detector's
  static currents into pump and into env, measured on a grid of both voltages, are averaged over a
  carrier cycle and charge the pump and env capacitances. This holds the doubler's level, its
  bleed-limited fall, the bleed's loss of headroom near 0 V, the reverse leakage of both diodes and the
  recharge of the coupling capacitor after a notch.
- Average: the follower's output is sink (e^(e/s) - 1)/(1 + e^(e/s)/K), with e the error, and the
  pseudo-resistor's measured current is added. The sink, the ratio K and the slope s come from the
  follower's small-signal time constant and from its rates on two 0.2 V steps.
- Comparator: the static trips are the ramp's trips less the lag that the delays give on a 1 mV/us ramp.
  Past a trip, the decision progresses at 1/delay(overdrive), with the delays measured on steps of 2 to
  120 mV, and dout flips when the progress reaches 1. The progress restarts whenever the input goes back
  across.
- Noise: the comparator's input-referred noise is an estimate from .noise. The output noise between the
  latch nodes, integrated from 10 Hz to 1 GHz, is divided by the low-frequency gain from the pump node,
  which drives the hold node through the series diode with env held at the falling trip.
  The model adds it to env as seeded first-order noise with the bandwidth of that gain. ngspice's devices
  are silent in transient, so the estimate is not checked against a transient run.

The model bench (regenslicer/model_bench.py, bench model in signoff/regenslicer.toml) runs these block
runs at each corner and coil level: the tank, the detector's current grid and capacitances, the
averager with the follower on and off, the comparator's ramp and steps, and the .noise run. It then runs
the notch bench's deck for a 3 us notch on the transistors and the same notch in the model. It prints
pw_error_us, the magnitude of the model's pulse width less the transistors'. Every parameter in the file
that it writes (parameters.json in the run's folder) has a name, a unit and the block run that gave it,
and a missing or garbled parameter stops the bench with an error.

.. image:: model_notch.png

The 3 us notch in the model (env and both trips) and dout from the model and the transistors, at tt with
0.5 V peak and 30% depth, and at ff_hot with 0.7 V peak and full depth.

The model's figures at every corner are below. All are model figures. ber counts errors over the bits
decided, which is 64 random bits of 3 us notches under 32 seeded noise sequences, and ber_margin_sigma is
the smallest decision margin of a notch over the noise estimate. acquisition_us is the start of the first
bit after which every bit of a repeated 1011 0011 frame is recovered, with the carrier, env and the
average starting at zero. The model leaves out the averaging filter's hold, which closes only while the
follower's mirror gate charges after a supply ramp. In power-up runs with vdd already up and the carrier
switched on (schematic, tt and ss_cold, 1.2 ms, runs/supply_ramp.md) hold stayed at 35 mV or less, so
it never closed. A power-up
run on the transistors, with a 3 us notch every 100 us,
recovered its first notch at the same notch as the model on the same stimulus at tt and ss_cold
(runs/powerup.md), and the model's average rises up to 38% faster than the transistors' at the low
levels of power-up at ss_cold, so acquisition_us can read up to about 50 us early. drift_limit_v_per_ms is the fastest fall of the rf peak that the average
follows with the falling trip still 20 mV below env, which the follower's sink current sets. drift_errors
counts bit errors while the rf peak moves by 50 mV and back at 80% of that limit.

.. include:: model_figures.rst

A coupling that falls faster than drift_limit_v_per_ms (0.03 to 0.06 V/ms of rf peak) leaves the average
above env by more than the falling trip, and dout then goes high with no notch sent until the average
catches up. A rising coupling is slewed eight times faster, but for small errors the average lags
a rising env by its time constant times env's rate. In the CI run of 6ad588b every corner and coil level
recovered every bit of its drift record. In the earlier CI run of 00d3afb, with only the comparator
drawn, ss_cold at 0.5 V peak and 30% depth missed 15 of 237 notches on the rising leg, where that lag
reached about 25 mV against an envelope of only 157 mV. A rising coupling near the drift limit therefore
has little margin at that corner. This is a model figure and no transistor run checks it.

Layout
------

The top level (layout/regenslicer.tcl) places the five drawn blocks in two rows and wires them with
straight paths of its own. The envelope detector and the reference form the north row, with the
detector's coupling plate on the west edge as the rf pin. The test multiplexer, the averaging filter and
the comparator form the south row. Between the rows a channel carries env, env_sel, avg and pbias on metal
3 above a vdd line on metal 2, with a vss line on metal 3 along its north side under the coupling plate.
pbias runs on the channel's lowest track, more than 10 um from rf, and nbias crosses straight from the
detector to the reference in the gap between them. env_sel and pbias reach the comparator's inner nets
through via stacks from metal 4 over its input stage, where no MIM lies. dout leaves the comparator's south
side and runs below it to the east edge, away from every bias and signal net, and the test pins run
straight down to the south edge, which carries the vss strap on metal 4.

.. image:: regenslicer_layout.png

The whole macro has no DRC error in Magic's rules or in the kit's KLayout deck, and LVS matches its 181
devices and 7 ports. Its extraction holds 1,521 fF of wiring capacitance, about 90 fF more than the five
blocks alone. Every transistor row of the macro's configuration simulates that flat extraction. The top
level's own configuration (signoff/top_level.toml) judges DRC, LVS and extraction of the whole macro,
its area and the carrier's ripple on pbias and nbias at 0.7 V peak, which stays under 0.1 mV against
5 mV at every corner. A pbias spur drawn 40 um along the coupling plate in place of the shield, which
passes DRC and LVS, raises that ripple to about 8 mV and is caught at every corner.

Each block is drawn by its own Magic script from the kit's device generators and judged alone in its own
configuration, with no DRC error, an LVS match and its own row at the five corners on its extracted
netlist. The figures are those of the CI run named under Characteristics.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Devices in LVS
     - Wiring (fF)
     - Own row
   * - envelope_detector
     - 79.8 x 48.4
     - 9
     - 271
     - envelope_ripple (0.7 V peak) and envelope_floor (0.5 V peak)
   * - test_mux
     - 15.6 x 10.5
     - 12
     - 30
     - mux_avg_leakage (tavg pad at 0 V and at vdd, normal mode)
   * - averaging_filter
     - 91.3 x 78.7
     - 33
     - 492
     - average_dc
   * - comparator
     - 72.8 x 52.6
     - 61
     - 447
     - comparator_skew
   * - beta_reference
     - 95.2 x 35.7
     - 66
     - 189
     - reference_settle

The averager's two well diodes are not in the layout that LVS compares, because Magic extracts no well
diode. The benches that judge leakage (averager, pattern, notch, long average and the model's averager
runs) add the same kit diodes, sized from the drawn wells (5.8 um2 and 9.8 um of perimeter each), on
env_sel and avg.

.. image:: comparator_layout.png

Load modulator
--------------

load_modulator answers the reader by BPSK load modulation on the 847.5 kHz subcarrier. It shares rf, vdd
and vss with regenslicer and is placed against regenslicer's west edge. It is simulated on its schematics
beside the whole extracted receiver, with its logic as the netlist routed by the kit's stock OpenROAD flow,
and it is not drawn yet.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - rf
     - inout
     - coil node, shared with regenslicer
   * - tx_en
     - input
     - transmit enable, 1.8 V logic; low holds the logic in reset and the clock slicer off
   * - tx_data
     - input
     - bit to send, 1 for the reference phase
   * - bit_clock
     - output
     - the carrier divided by 128, low in reset, rising at the start of every bit
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, and ground

While tx_en is high, the clock slicer turns rf into a 1.8 V clock. rf is coupled through a 0.21 pF MIM
capacitor into a current-limited inverter whose input a res_high_po divider of 2 MOhm a side holds at
mid-supply, and a second inverter restores the edges. Two synchroniser stages release the logic's reset
on the clock, so the first subcarrier period is whole. A 7-bit counter of carrier periods gives the
subcarrier (its bit 3) and the bit period (128 carrier periods, 9.44 us). The load switch is a 0.98 pF
MIM capacitor with rf on its bottom plate, switched at its top plate by an nfet_01v8 to vss, so no
junction sits on rf. It is on while mod is high.

.. list-table::
   :header-rows: 1

   * - Timing
     - Value
   * - first bit, from the first clock edge after tx_en rises
     - starts two carrier periods later, with bit_clock rising
   * - bit period
     - 128 carrier periods (9.44 us); bit_clock high for the first 64
   * - tx_data sampled
     - on the clock edge where bit_clock rises; the controller changes it on bit_clock's falling edge
   * - mod in a bit of 1
     - low for 8 carrier periods, then high for 8, eight times
   * - mod in a bit of 0
     - the same, inverted; a change of phase falls on a subcarrier edge, so no level is shorter than 8
       periods

With tx_en low, the divider, the inverter's header and footer and the logic carry no current, clk and
mod are held low and the switch is off, so rf sees the coupling capacitor and the switch's 3 fF. While
tx_en is low and the carrier is present, the clock slicer's input is driven below vss, and its input
devices see more than the kit's rating for 1.8 V devices between gate and drain or source.

.. include:: load_modulator.rst

Every corner decodes all seven bits at both coil levels. Each bit's swing in the answer, 7.6 to 9.6% of
the unmodulated current, is about 0.6 of the static index below, because the tank's time constant of
about 0.47 us rounds the 1.18 us subcarrier, and it stays above the 5% at which a bit counts as missing.
The clock is full swing 0.11 to 0.25 us after tx_en rises. While the tag answers, dout stays low, and
the reader's next notch, 20 us after tx_en falls, gives exactly one pulse at every corner. The power
column is that of the slicer, the divider, the two output buffers and the switch, 2.2 to 7.8 uW (3.8 uW
at tt and 0.5 V peak); it leaves out the logic's own power.

The answer of the uplink bench below is decoded from the carrier source's current as a reader would, except
that the bits are framed from bit_clock's first rising edge, since the modulator sends no frame: the
current is mixed to baseband at 13.56 MHz, the first two bits (both 1) give the modulation's axis and the
reference phase, and each bit is correlated with a square subcarrier of that phase. A bit whose swing
along the axis is under 5% of the unmodulated current counts as missing. The logic runs in Icarus through
d_cosim on its routed netlist, with the kit's buf_2 on transistors between it and the switch, because the
routed netlist on the kit's SPICE cells costs 17 to 23 s a simulated microsecond (the design notes, Logic
in the transient). The logic's slack is read at the slow and fast Liberty corners with the flow's one parasitic
extraction, at typical RC, for both. The power of the uplink bench is that of the slicer, the divider, the two buffers
and the switch, since Icarus simulates no power, and the project's row tx_power is open in
signoff/pending.

.. include:: modulation.rst

The model's indices come from the tank's equations with C_mod from the kit's MIM model at the corner's
passives, in series with the switch's 200 Ohm, and with the tank tuned for 0.15 pF of macro load as in the
benches. The source-current index scales with C_mod, and the lowest is at ff_hot, whose low capacitance
takes C_mod down to 0.87 pF.

.. image:: uplink.png

The uplink at tt and 0.5 V peak: rf, the switch's gate, and the current along the modulation axis as a
share of the unmodulated current, with the sent and the decoded bit of each bit period.
