uplink preset: unmodulated carrier beside load_modulator held idle, for the levels that the uplink run starts from
.include ../circuit/regenslicer.spice
.include ../circuit/clock_slicer.spice
.include ../circuit/load_switch.spice
.include carrier.spice
.include pads.spice
.include output_load.spice
.include average_preset.spice
.include average_wells.spice

.param amp=0.5
.param env0=0 pump0=0 avg0=0

vsupply vdd 0 {vdd}
vmod mod 0 1
xdut rf dout test tin tavg vdd 0 regenslicer
xwells xdut.env_sel xdut.avg 0 average_wells

* load_modulator idle. its logic is in reset, so only its two output buffers are kept, with their
* inputs low, since the logic's image for Icarus runs one analysis and this deck runs two
vmodulator vdd_modulator 0 {vdd}
vtxen txen_drive 0 0
rtxen txen_drive tx_en 1k
xslicer rf tx_en clk vdd_modulator 0 clock_slicer
cclk clk 0 30f
vlogic logic_low 0 0
xmodbuffer logic_low 0 0 vdd_modulator vdd_modulator mod_gate sky130_fd_sc_hd__buf_2
xclockbuffer logic_low 0 0 vdd_modulator vdd_modulator bit_clock sky130_fd_sc_hd__buf_2
xswitch rf mod_gate vdd_modulator 0 load_switch
cbitclock bit_clock 0 5f

.ic v(xdut.env)={env0} v(xdut.xenv.pump)={pump0} v(xdut.avg)={avg0}

.control
save v(rf) v(xdut.env) v(xdut.avg) v(xdut.xenv.pump) v(xdut.pbias)
tran 2n 19.9u 0 2.5n
meas tran env_pre avg v(xdut.env) from=15.9177u to=19.9u
meas tran pump_pre avg v(xdut.xenv.pump) from=15.9177u to=19.9u
meas tran bias_pre avg v(xdut.pbias) from=15.9177u to=19.9u
set env_level = $&env_pre
set bias_level = $&bias_pre
set pump_level = $&pump_pre

* the follower's own dc output at that envelope, with env held by vpreset, as in the pattern bench
alter vpreset = $&env_pre
alter rpreset = 1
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
let env_preset = v(xdut.env)
let avg_preset = v(xdut.avg)
let bias_error_mv = abs(v(xdut.pbias) - $bias_level)*1000
if abs(env_preset - $env_level) > 1e-5 | bias_error_mv > 5 | abs(avg_preset - env_preset) > 0.05
  echo Error: the preset of avg is not believable: env $&env_preset V, avg $&avg_preset V, pbias $&bias_error_mv mV off the pre-run
  quit
end
let pump_preset = $pump_level
print env_preset pump_preset avg_preset
.endc
.end
