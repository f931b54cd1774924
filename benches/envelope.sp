envelope bench: detector level and its current from vdd, with the next stages as load
.include ../circuit/regenslicer.spice
.include carrier.spice

.param amp=0.5

vsupply vdd 0 {vdd}
vmod mod 0 1

* the macro's blocks, with the detector's vdd on a supply of its own
* windows span 54 whole carrier cycles, so junction charging currents average out
vdetector vdddet 0 {vdd}
xenv rf env nbias vdddet 0 envelope_detector
xmux test env tin avg tavg env_sel vdd 0 test_mux
xavg env_sel avg pbias vdd 0 averaging_filter
xcmp env_sel avg dout pbias vdd 0 comparator
xref pbias nbias vdd 0 beta_reference
rtest test 0 1k
ctin tin 0 1p
ctavg tavg 0 1p
cdout dout 0 5f

* power-up: the coupling and hold capacitors start empty
.ic v(env)=0 v(xenv.pump)=0

.control
save v(rf) v(env) i(vdetector)
tran 2n 20u 0 2.5n
meas tran rf_peak max v(rf) from=16u to=19.98230u
meas tran env_level avg v(env) from=16u to=19.98230u
meas tran ripple pp v(env) from=16u to=19.98230u
meas tran well_current avg i(vdetector) from=16u to=19.98230u
let rf_peak_mv = rf_peak*1000
let env_mv = env_level*1000
let ripple_mv = ripple*1000
let d2_well_na = 0 - well_current*1e9
print rf_peak_mv env_mv ripple_mv d2_well_na
.endc
.end
