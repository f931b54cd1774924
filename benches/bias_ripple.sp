bias ripple bench: carrier on pbias and nbias, whole macro, 20 us of unmodulated carrier
.include ../circuit/regenslicer.spice
.include carrier.spice
.include pads.spice
.include output_load.spice

.param amp=0.7

vsupply vdd 0 {vdd}
vmod mod 0 1
xdut rf dout test tin tavg vdd 0 regenslicer

.control
save v(rf) v(xdut.pbias) v(xdut.nbias)
tran 1n 20u 0 1n

* 27 whole carrier cycles at the end, after env has charged
meas tran rf_peak max v(rf) from=18.00885u to=20u
meas tran pbias_pp pp v(xdut.pbias) from=18.00885u to=20u
meas tran nbias_pp pp v(xdut.nbias) from=18.00885u to=20u
let rf_peak_mv = rf_peak*1000
let pbias_ripple_mv = pbias_pp*1000
let nbias_ripple_mv = nbias_pp*1000
print rf_peak_mv pbias_ripple_mv nbias_ripple_mv
.endc
.end
