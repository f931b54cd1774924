idle bench: 40 us of unmodulated carrier, power from the mean supply current of the last 10 us
.include ../circuit/regenslicer.spice
.include carrier.spice
.include pads.spice
.include output_load.spice
.include average_preset.spice

.param amp=0.5
.param env0=0 pump0=0 avg0=0

vsupply vdd 0 {vdd}
xdut rf dout test tin tavg vdd 0 regenslicer
vmod mod 0 1
.ic v(xdut.env)={env0} v(xdut.xenv.pump)={pump0} v(xdut.avg)={avg0}

.control
save v(rf) v(vdd) i(vsupply) v(xdut.env) v(xdut.avg) v(xdut.xenv.pump) v(xdut.pbias)

* pre-run of unmodulated carrier, as long as the pattern bench's
tran 2n 19.9u 0 2.5n
meas tran env_pre avg v(xdut.env) from=15.9177u to=19.9u
meas tran pump_pre avg v(xdut.xenv.pump) from=15.9177u to=19.9u
meas tran bias_pre avg v(xdut.pbias) from=15.9177u to=19.9u
set env_level = $&env_pre
set bias_level = $&bias_pre
alterparam env0=$&env_pre
alterparam pump0=$&pump_pre

* the follower's own dc output at that envelope, with env held by vpreset
* alter, unlike alterparam, needs no reset, which saves a second parse of the models
alter vpreset = $&env_pre
alter rpreset = 1
* the op uses klu, because with the default solver it fails to converge at this gmin on some corners,
* and ngspice's transient fallback then leaves avg hundreds of millivolts from its dc value
* where klu fails instead, the default solver is tried once before the preset is refused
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
* a reference stuck at zero current or an env left unforced still gives a number, so both are checked
if abs(env_preset_mv - $env_level*1000) > 0.01 | bias_error_mv > 5 | abs(avg_preset_mv - env_preset_mv) > 50
  echo Error: the preset of avg is not believable: env $&env_preset_mv mV, avg $&avg_preset_mv mV, pbias $&bias_error_mv mV off the pre-run
  quit
end
print env_preset_mv avg_preset_mv
let avg_preset = v(xdut.avg)
alterparam avg0=$&avg_preset

* reset also puts gmin, the solver and rpreset back to the deck's values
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
