notch bench: one 3 us notch after 20 us of carrier
.include ../circuit/regenslicer.spice
.include carrier.spice
.include pads.spice
.include output_load.spice

.param amp=0.5 depth=0.3
.param env0=0 pump0=0 avg0=0

vsupply vdd 0 {vdd}
xdut rf dout test tin tavg vdd 0 regenslicer
vmod mod 0 pwl(0 1 19.95u 1 20.05u {1-depth} 22.95u {1-depth} 23.05u 1)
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

tran 2n 28u 0 2.5n
meas tran rf_peak max v(rf) from=15u to=19.9u
let rf_peak_mv = rf_peak*1000
print rf_peak_mv
wrdata notch.dat v(mod) v(dout)
.endc
.end
