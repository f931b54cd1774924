comparator bench, comparator alone: trips, delays for 20 mV of overdrive and headroom, biased by the bench
.include ../circuit/comparator.spice

.param vavg=0.4

vsupply vdd 0 {vdd}

* bias as the reference gives it, 100 nA into five pbias diode units
ibias pbias 0 100n
xpd1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.include comparator_core.spice
.end
