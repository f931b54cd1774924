# Cost of the uplink bench

The uplink bench runs about 98 us: tx_en rises at 5 us, seven bits of 9.44 us follow, tx_en falls at
72.5 us and the reader's 3 us notch starts at 92.5 us. Every figure below is of one run on one core, with
other simulations on the machine, on the working tree that became the commit adding the load modulator.

| Logic in the run | Tolerance | Run | Wall time |
|---|---|---|---|
| routed netlist on the kit's SPICE cells (619 transistors), logic alone behind a clock source, 20 us | reltol 1e-4 | regenslicer/logic_timing.py at tt | 17 to 23 s a simulated microsecond |
| the same, reltol 1e-3 | reltol 1e-3 | regenslicer/logic_timing.py at tt | 3.3 times faster, but the flip-flops miscounted |
| routed netlist in Icarus through d_cosim, logic alone | reltol 1e-4 | regenslicer/logic_timing.py --cosim at tt | 0.04 s a simulated microsecond |
| Icarus through d_cosim, with the extracted receiver, slicer and switch | reltol 1e-4 | `signoff sim signoff/regenslicer.toml uplink --corner tt --at amp=0.5 -j 1` | 710 s (preset 40 s) |
| the same | reltol 1e-3 in the uplink deck only | the same command | 315 s |

At 17 to 23 s a microsecond, one answer on the kit's cells would take 30 to 38 minutes, so the ten runs
of the uplink rows could not run in CI. The uplink bench therefore takes the fallback of the plan: the
logic's routed netlist in Icarus through d_cosim, with the kit's buf_2 on transistors between it and the
switch's gate and on bit_clock. The clock slicer, the switch and the receiver stay on transistors, the
receiver from the extraction of the whole drawn macro. The uplink deck eases reltol to 1e-3, because the
clock's edges set its time steps for 66 us; the kit's flip-flops that miscounted at that tolerance are in
Icarus there, and the only kit flip-flop on transistors is the receiver's output load, whose output no
figure reads. At tt and 0.5 V peak both tolerances gave the same bits, the same after-answer count, a
clock start of 0.203 us and a duty cycle of 55.47%.

With 100 ns edges on the controller's tx_en, the runs at fs_hot stopped at 72.55 us, inside tx_en's fall,
on "time reversal in Icarus Shim VPI": ngspice rejected a step after Icarus had taken it. With 1 ns
edges, as a logic gate gives, the same run completed, and so did every corner at both coil levels
(`signoff sim signoff/regenslicer.toml uplink --corner tt,ss_cold,ff_hot,fs_cold,fs_hot --at amp=0.5,0.7
-j 5`, 653 s for the ten runs on five cores). tx_en's midpoint then comes 50 ns earlier, so the clock
start reads 0.249 us at tt and 0.5 V.
