* magic extracts no well diode, so the benches that judge leakage add these two. each is
* sized from its pseudo-resistor well as drawn, 2.9 by 2.0 um.
.subckt average_wells in avg vss
xwell_in vss in sky130_fd_pr__model__parasitic__diode_pd2nw area=5.8 perim=9.8
xwell_avg vss avg sky130_fd_pr__model__parasitic__diode_pd2nw area=5.8 perim=9.8
.ends average_wells
