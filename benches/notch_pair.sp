notch pair bench: a lone 3 us notch after 20 us of carrier, then a lone 2 us notch 25 us later
.include ../circuit/regenslicer.spice
.include carrier.spice
.include pads.spice
.include output_load.spice
.include average_preset.spice
.include average_wells.spice

.param amp=0.5 depth=0.3
.param env0=0 pump0=0 avg0=0

vsupply vdd 0 {vdd}
xdut rf dout test tin tavg vdd 0 regenslicer
xwells xdut.env_sel xdut.avg 0 average_wells
vmod mod 0 pwl(0 1 19.95u 1 20.05u {1-depth} 22.95u {1-depth} 23.05u 1 44.95u 1 45.05u {1-depth} 46.95u {1-depth} 47.05u 1)
.ic v(xdut.env)={env0} v(xdut.xenv.pump)={pump0} v(xdut.avg)={avg0}

.control
set wr_singlescale
set wr_vecnames
save v(rf) v(mod) v(dout) v(xdut.env) v(xdut.avg) v(xdut.xenv.pump) v(xdut.pbias)

* pre-run of unmodulated carrier, which must end before the first notch at 19.95 us
* env still rises by a few millivolts after 12 us, so its level is taken over the last 54 cycles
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

tran 2n 52u 0 2.5n
meas tran rf_peak max v(rf) from=15u to=19.9u
let rf_peak_mv = rf_peak*1000
print rf_peak_mv
wrdata notch_pair.dat v(mod) v(dout)
.endc
.end
