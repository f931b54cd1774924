envelope bench: detector level, ripple, fall slope and current from vdd, with the next stages as load
.include ../circuit/regenslicer.spice
.include carrier.spice

.param amp=0.5

vsupply vdd 0 {vdd}

* one full-depth notch of 1 us after the idle window
vmod mod 0 pwl(0 1 20u 1 20.1u 0 21u 0 21.1u 1)

* the macro's blocks, with the detector's vdd on a supply of its own
* windows span whole carrier cycles, so junction charging currents average out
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

* wire loads of the top level
cw_env env 0 10f
cw_env_sel env_sel 0 15f
cw_avg avg 0 15f
cw_pbias pbias 0 20f
cw_nbias nbias 0 12f

* power-up: the coupling and hold capacitors start empty
.ic v(env)=0 v(xenv.pump)=0

.control
save v(rf) v(env) i(vdetector)
tran 2n 25u 0 2.5n

* idle level over 54 carrier cycles
meas tran rf_peak max v(rf) from=16u to=19.98230u
meas tran env_level avg v(env) from=16u to=19.98230u
meas tran env_low min v(env) from=16u to=19.98230u
meas tran ripple pp v(env) from=16u to=19.98230u
meas tran well_current avg i(vdetector) from=16u to=19.98230u
let rf_peak_mv = rf_peak*1000
let env_mv = env_level*1000
let ripple_mv = ripple*1000
let d2_well_na = 0 - well_current*1e9
print rf_peak_mv env_mv ripple_mv d2_well_na

* fall slope from 10 to 40 mV below the idle minimum, where the tank has rung down
let fall_start = env_low - 0.01
let fall_end = env_low - 0.04
meas tran t_fall_start when v(env)=$&fall_start fall=1 td=20u
meas tran t_fall_end when v(env)=$&fall_end fall=1 td=20u
let fall_v_per_us = 0.03/(t_fall_end - t_fall_start)*1e-6
print fall_v_per_us

* recovery, 2 to 4 us after the carrier returns, over 27 cycles
meas tran env_after avg v(env) from=23u to=24.99115u
let recovery_mv = (env_level - env_after)*1000
print recovery_mv
.endc
.end
