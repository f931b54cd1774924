follower bench: loop gain of the averaging follower with its own c_avg, from the closed loop
* with unity feedback the loop gain is a = t/(1-t), where t is avg over env_sel
.include ../circuit/regenslicer.spice

.param level=0.65

vsupply vdd 0 {vdd}
xmux test env tin avg tavg env_sel vdd 0 test_mux
xavg env_sel avg pbias vdd 0 averaging_filter
xcmp env_sel avg dout pbias vdd 0 comparator
xref pbias nbias vdd 0 beta_reference
rtest test 0 1k
ctin tin 0 1p
ctavg tavg 0 1p
cdout dout 0 5f
venv envdrive 0 dc {level} ac 1
renv envdrive env 20k
cenv env 0 0.34p

.control
save v(env_sel) v(avg)
op
let offset_mv = (v(avg)-v(env_sel))*1000
print offset_mv
ac dec 40 1 100meg
let closed = v(avg)/v(env_sel)
let loop = closed/(1-closed)
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
meas ac ugf_hz when loop_mag=1 fall=1
meas ac dc_gain find loop_mag at=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
let pm_deg = 180+phase_at_ugf
let dc_gain_db = 20*log10(dc_gain)
print ugf_hz pm_deg dc_gain_db
.endc
.end
