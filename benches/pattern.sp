pattern bench: bits 1011 0011 at 16 us a bit, a notch at the start of each 1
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

* notches of 3, 10, 2, 6 and 10 us after 20 us of carrier, 100 ns edges
vmod mod 0 pwl(0 1
+ 19.95u 1 20.05u {1-depth} 22.95u {1-depth} 23.05u 1
+ 51.95u 1 52.05u {1-depth} 61.95u {1-depth} 62.05u 1
+ 67.95u 1 68.05u {1-depth} 69.95u {1-depth} 70.05u 1
+ 115.95u 1 116.05u {1-depth} 121.95u {1-depth} 122.05u 1
+ 131.95u 1 132.05u {1-depth} 141.95u {1-depth} 142.05u 1)

* env and the pumped node start from the pre-run, avg from the follower's operating point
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
