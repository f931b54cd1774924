supply ramp bench: vdd ramped from 0 in 10 us with the carrier on from 0, a 3 us notch at 1.1 ms, 1.2 ms
.include ../circuit/regenslicer.spice
.include carrier.spice
.include pads.spice
.include output_load.spice
.include average_wells.spice

.param amp=0.5 depth=0.3

* the operating point is taken at vdd = 0, so every node starts from rest
vsupply vramp 0 pwl(0 0 10u {vdd})
rsupply vramp vdd 10
xdut rf dout test tin tavg vdd 0 regenslicer
xwells xdut.env_sel xdut.avg 0 average_wells

* the sine starts from 0 at t = 0, with the supply
vmod mod 0 pwl(0 1 1099.95u 1 1100.05u {1-depth} 1102.95u {1-depth} 1103.05u 1)

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(mod) v(dout) v(xdut.env) v(xdut.avg)
tran 2n 1.2m 0 2.5n

* env and avg over the last 271 carrier cycles before the notch
meas tran env_end avg v(xdut.env) from=1080.01475u to=1.1m
meas tran avg_end avg v(xdut.avg) from=1080.01475u to=1.1m
let env_end_mv = env_end*1000
let avg_end_mv = avg_end*1000
print env_end_mv avg_end_mv
wrdata supply_ramp.dat v(mod) v(dout)

* env and avg sampled on a 1 us grid, where a sample of env may sit anywhere in its carrier ripple
set run = $curplot
setplot new
let sample = vector(1201)*1u
setscale sample
let env = interpolate({$run}.xdut.env)
let avg = interpolate({$run}.xdut.avg)
wrdata supply_ramp_coarse.dat env avg
.endc
.end
