long average bench: 4 ms of unmodulated carrier, avg started 20 mV below its preset
.include ../circuit/regenslicer.spice
.include carrier.spice
.include pads.spice
.include output_load.spice
.include average_preset.spice
.include average_wells.spice

.param amp=0.5
.param env0=0 pump0=0 avg0=0

vsupply vdd 0 {vdd}
xdut rf dout test tin tavg vdd 0 regenslicer
xwells xdut.env_sel xdut.avg 0 average_wells
vmod mod 0 1
.ic v(xdut.env)={env0} v(xdut.xenv.pump)={pump0} v(xdut.avg)={avg0}

.control
save v(rf) v(xdut.env) v(xdut.env_sel) v(xdut.avg) v(xdut.xenv.pump) v(xdut.pbias)

* pre-run and preset, as in the pattern bench
tran 2n 19.9u 0 2.5n
meas tran env_pre avg v(xdut.env) from=15.9177u to=19.9u
meas tran pump_pre avg v(xdut.xenv.pump) from=15.9177u to=19.9u
meas tran bias_pre avg v(xdut.pbias) from=15.9177u to=19.9u
set env_level = $&env_pre
set bias_level = $&bias_pre
alterparam env0=$&env_pre
alterparam pump0=$&pump_pre

* env held by vpreset, first at the deck's gmin
alter vpreset = $&env_pre
alter rpreset = 1
op
let avg_default_gmin_mv = v(xdut.avg)*1000
print avg_default_gmin_mv

* klu as in the pattern bench, for convergence at this gmin, and the default solver where klu fails
option gmin=1e-15 klu
op
let avg_error_mv = 1e9
if length(v(xdut.avg)) = 1
  let avg_error_mv = abs(v(xdut.avg) - v(xdut.env))*1000
end
if avg_error_mv > 50
  option sparse
  op
end
if length(v(xdut.avg)) <> 1
  echo Error: the operating point for the preset of avg did not run
  quit
end
let env_preset_mv = v(xdut.env)*1000
let avg_preset_mv = v(xdut.avg)*1000
let bias_error_mv = abs(v(xdut.pbias) - $bias_level)*1000
if abs(env_preset_mv - $env_level*1000) > 0.01 | bias_error_mv > 5 | abs(avg_preset_mv - env_preset_mv) > 50
  echo Error: the preset of avg is not believable: env $&env_preset_mv mV, avg $&avg_preset_mv mV, pbias $&bias_error_mv mV off the pre-run
  quit
end
print env_preset_mv avg_preset_mv
set preset_level = $&avg_preset_mv

* start below the preset, where the follower sources its whole tail
let avg_start = v(xdut.avg) - 0.02
alterparam avg0=$&avg_start
reset

* gmin and the solver stay at the preset's, so that only the carrier and the time differ
option gmin=1e-15 klu
tran 2n 4m 0 2.5n

* window means over 271 carrier cycles
meas tran rf_peak max v(rf) from=3980.01475u to=4m
meas tran avg_500 avg v(xdut.avg) from=480.01475u to=500u
meas tran avg_1000 avg v(xdut.avg) from=980.01475u to=1000u
meas tran avg_1500 avg v(xdut.avg) from=1480.01475u to=1500u
meas tran avg_2000 avg v(xdut.avg) from=1980.01475u to=2000u
meas tran avg_2500 avg v(xdut.avg) from=2480.01475u to=2500u
meas tran avg_3000 avg v(xdut.avg) from=2980.01475u to=3000u
meas tran avg_3500 avg v(xdut.avg) from=3480.01475u to=3500u
meas tran avg_4000 avg v(xdut.avg) from=3980.01475u to=4m
meas tran env_4000 avg v(xdut.env) from=3980.01475u to=4m
meas tran env_sel_4000 avg v(xdut.env_sel) from=3980.01475u to=4m

let rf_peak_mv = rf_peak*1000
let avg_settled_mv = avg_4000*1000
let env_settled_mv = env_4000*1000
let follower_error_mv = (avg_4000 - env_sel_4000)*1000
let drift_last_ms_mv = (avg_4000 - avg_3000)*1000
let preset_error_mv = avg_settled_mv - $preset_level
print rf_peak_mv avg_settled_mv env_settled_mv follower_error_mv drift_last_ms_mv preset_error_mv
.endc
.end
