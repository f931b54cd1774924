power-up bench: carrier on at 0 from the operating point, a 3 us notch every 100 us from 100 us, 1.2 ms
.include ../circuit/regenslicer.spice
.include carrier.spice
.include pads.spice
.include output_load.spice
.include average_wells.spice

.param amp=0.5 depth=0.3

vsupply vdd 0 {vdd}
xdut rf dout test tin tavg vdd 0 regenslicer
xwells xdut.env_sel xdut.avg 0 average_wells

* mod is 1 from the start, so the operating point has no carrier and the sine starts from 0 at t=0
* 3 us notches at depth every 100 us from 100 us to 1100 us, 100 ns edges
vmod mod 0 pwl(0 1
+ 99.95u 1 100.05u {1-depth} 102.95u {1-depth} 103.05u 1
+ 199.95u 1 200.05u {1-depth} 202.95u {1-depth} 203.05u 1
+ 299.95u 1 300.05u {1-depth} 302.95u {1-depth} 303.05u 1
+ 399.95u 1 400.05u {1-depth} 402.95u {1-depth} 403.05u 1
+ 499.95u 1 500.05u {1-depth} 502.95u {1-depth} 503.05u 1
+ 599.95u 1 600.05u {1-depth} 602.95u {1-depth} 603.05u 1
+ 699.95u 1 700.05u {1-depth} 702.95u {1-depth} 703.05u 1
+ 799.95u 1 800.05u {1-depth} 802.95u {1-depth} 803.05u 1
+ 899.95u 1 900.05u {1-depth} 902.95u {1-depth} 903.05u 1
+ 999.95u 1 1000.05u {1-depth} 1002.95u {1-depth} 1003.05u 1
+ 1099.95u 1 1100.05u {1-depth} 1102.95u {1-depth} 1103.05u 1)

.control
set wr_singlescale
set wr_vecnames
save v(mod) v(dout) v(xdut.env) v(xdut.avg)
tran 2n 1.2m 0 2.5n

* state at the operating point and over the last 271 carrier cycles
meas tran env_start find v(xdut.env) at=0
meas tran avg_start find v(xdut.avg) at=0
meas tran env_end avg v(xdut.env) from=1180.01475u to=1.2m
meas tran avg_end avg v(xdut.avg) from=1180.01475u to=1.2m
let env_start_mv = env_start*1000
let avg_start_mv = avg_start*1000
let env_end_mv = env_end*1000
let avg_end_mv = avg_end*1000
print env_start_mv avg_start_mv env_end_mv avg_end_mv
wrdata powerup.dat v(mod) v(dout)

* env and avg sampled on a 1 us grid, where a sample of env may sit anywhere in its carrier ripple
set run = $curplot
setplot new
let sample = vector(1201)*1u
setscale sample
let env = interpolate({$run}.xdut.env)
let avg = interpolate({$run}.xdut.avg)
wrdata powerup_coarse.dat env avg
.endc
.end
