idle bench: 40 us of unmodulated carrier, power from the mean supply current of the last 10 us
.include ../circuit/regenslicer.spice
.include carrier.spice
.include pads.spice
.include output_load.spice

.param amp=0.5
.param env0=0 pump0=0 avg0=0

vsupply vdd 0 {vdd}
xdut rf dout test tin tavg vdd 0 regenslicer
vmod mod 0 1
.ic v(xdut.env)={env0} v(xdut.xenv.pump)={pump0} v(xdut.avg)={avg0}

.control
save v(rf) v(vdd) i(vsupply) v(xdut.env) v(xdut.xenv.pump)

* pre-run of unmodulated carrier
tran 2n 12u 0 2.5n
meas tran env_pre avg v(xdut.env) from=10u to=12u
meas tran pump_pre avg v(xdut.xenv.pump) from=10u to=12u
alterparam env0=$&env_pre
alterparam pump0=$&pump_pre
alterparam avg0=$&env_pre
reset

tran 2n 40u 0 2.5n
meas tran rf_peak max v(rf) from=30u to=39.95575u
meas tran supply_current avg i(vsupply) from=30u to=39.95575u
meas tran supply_volts avg v(vdd) from=30u to=39.95575u
let rf_peak_mv = rf_peak*1000
let power_uw = -supply_current*supply_volts*1e6
print rf_peak_mv power_uw
.endc
.end
