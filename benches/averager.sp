averager bench: avg against env_sel at dc, after a step, and over a notch train, with gmin lowered
.include ../circuit/regenslicer.spice
.include average_wells.spice

.param level=0.65

* a 1e-15 s shunt on every node gives the pseudo-resistor's middle node and the unused pads
* a dc path. without it, points of the dc sweep can converge to states that are not solutions.
.option gmin=1e-15 rshunt=1e15

vsupply vdd 0 {vdd}
xmux test env tin avg tavg env_sel vdd 0 test_mux
xavg env_sel avg pbias vdd 0 averaging_filter
xwells env_sel avg 0 average_wells
xcmp env_sel avg dout pbias vdd 0 comparator
xref pbias nbias vdd 0 beta_reference
rtest test 0 1k
ctin tin 0 1p
ctavg tavg 0 1p
cdout dout 0 5f

* the envelope node, held by a source through the detector's impedance
venv envdrive 0 dc {level} pwl(0 0 0.1m 0 0.1001m 0.8 2.2m 0.8)
renv envdrive env 20k
cenv env 0 0.34p

.control
save v(env_sel) v(avg)

* dc against env_sel, in small steps so each point starts near its solution
dc venv 0.15 0.9 0.05
let offset = abs(v(avg)-v(env_sel))
let dc_offset_mv = vecmax(offset)*1000
print dc_offset_mv

* step from 0 to 0.8 V at 0.1 ms, judged 2 ms later
tran 1u 2.2m 0 1u
meas tran settle_avg find v(avg) at=2.1m
meas tran settle_in find v(env_sel) at=2.1m
let settle_error_mv = abs(settle_in-settle_avg)*1000
print settle_error_mv

* notch train of the pattern, from 0.7 V down to 0.2 V
alter @venv[pwl] = [ 0 0.7 19.95u 0.7 20.05u 0.2 22.95u 0.2 23.05u 0.7 51.95u 0.7 52.05u 0.2 61.95u 0.2 62.05u 0.7 67.95u 0.7 68.05u 0.2 69.95u 0.2 70.05u 0.7 115.95u 0.7 116.05u 0.2 121.95u 0.2 122.05u 0.7 131.95u 0.7 132.05u 0.2 141.95u 0.2 142.05u 0.7 ]
alter @venv[dc] = 0.7
tran 20n 150u 0 50n
meas tran avg_start find v(avg) at=19u
meas tran avg_low min v(avg) from=19u to=150u
let train_shift_mv = (avg_start-avg_low)*1000
print train_shift_mv
.endc
.end
