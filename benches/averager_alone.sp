averager bench, averaging filter alone: avg against in at dc, biased by the bench
.include ../circuit/averaging_filter.spice
.include ../circuit/comparator.spice
.include average_wells.spice

* a 1e15 ohm shunt on every node gives the pseudo-resistor's middle node a dc path. without it,
* points of the dc sweep can converge to states that are not solutions.
.option gmin=1e-15 rshunt=1e15

vsupply vdd 0 {vdd}
xdut in avg pbias vdd 0 averaging_filter
xwells in avg 0 average_wells

* bias as the reference gives it, 100 nA into five pbias diode units
ibias pbias 0 100n
xpd1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the comparator as the next stage, its inn units on avg and inp on in
xcmp in avg out pbias vdd 0 comparator
cout out 0 5f

* in, held by a source through the detector's impedance
venv envdrive 0 dc 0.15
renv envdrive in 20k
cenv in 0 0.34p

.control
save v(in) v(avg)

* in small steps, so each point starts near its solution
dc venv 0.15 0.9 0.05
let offset = abs(v(avg)-v(in))
let dc_offset_mv = vecmax(offset)*1000
print dc_offset_mv
.endc
.end
