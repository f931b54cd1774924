pattern bench: bits 1011 0011 at 16 us a bit, a notch at the start of each 1
.include ../circuit/regenslicer.spice
.include carrier.spice
.include pads.spice
.include output_load.spice

.param amp=0.5 depth=0.3
.param env0=0 pump0=0 avg0=0

vsupply vdd 0 {vdd}
xdut rf dout test tin tavg vdd 0 regenslicer

* notches of 3, 10, 2, 6 and 10 us after 20 us of carrier, 100 ns edges
vmod mod 0 pwl(0 1
+ 19.95u 1 20.05u {1-depth} 22.95u {1-depth} 23.05u 1
+ 51.95u 1 52.05u {1-depth} 61.95u {1-depth} 62.05u 1
+ 67.95u 1 68.05u {1-depth} 69.95u {1-depth} 70.05u 1
+ 115.95u 1 116.05u {1-depth} 121.95u {1-depth} 122.05u 1
+ 131.95u 1 132.05u {1-depth} 141.95u {1-depth} 142.05u 1)

* start from the levels of the pre-run
.ic v(xdut.env)={env0} v(xdut.xenv.pump)={pump0} v(xdut.avg)={avg0}

.control
set wr_singlescale
set wr_vecnames
save v(rf) v(mod) v(dout) v(xdut.env) v(xdut.avg) v(xdut.xenv.pump)

* pre-run of unmodulated carrier
tran 2n 12u 0 2.5n
meas tran env_pre avg v(xdut.env) from=10u to=12u
meas tran pump_pre avg v(xdut.xenv.pump) from=10u to=12u
alterparam env0=$&env_pre
alterparam pump0=$&pump_pre
alterparam avg0=$&env_pre
reset

tran 2n 150u 0 2.5n
meas tran rf_peak max v(rf) from=15u to=19.9u
meas tran env_idle avg v(xdut.env) from=15u to=19.9u
meas tran avg_idle avg v(xdut.avg) from=15u to=19.9u
let rf_peak_mv = rf_peak*1000
let env_mv = env_idle*1000
let avg_mv = avg_idle*1000
print rf_peak_mv env_mv avg_mv
wrdata pattern.dat v(mod) v(dout)
wrdata waves.dat v(rf) v(xdut.env) v(xdut.avg) v(dout)
.endc
.end
