* dout into the d input of a kit flip-flop, on a supply of its own, clock held low
* the tester reads dout at dc, and a running clock would cut the timestep at every edge of a 410 us ramp
vflop vflop 0 {vdd}
rclock 0 clock 200
xflop clock dout 0 0 vflop vflop q sky130_fd_sc_hd__dfxtp_1
cq q 0 2f
