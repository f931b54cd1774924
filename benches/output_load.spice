* dout into the d input of a kit flip-flop, clocked at 1.695 mhz, on a supply of its own
vflop vflop 0 {vdd}
vclock clockdrive 0 pulse(0 {vdd} 0.3u 2n 2n {0.5/1.695e6-2n} {1/1.695e6})
rclock clockdrive clock 200
xflop clock dout 0 0 vflop vflop q sky130_fd_sc_hd__dfxtp_1
cq q 0 2f
