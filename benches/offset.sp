offset bench: the ramp for the mismatch sample, then again without mismatch
.include ../circuit/regenslicer.spice
.include test_load.spice

.param vavg=0.7

vsupply vdd 0 {vdd}
xdut rf dout test tin tavg vdd 0 regenslicer
rrf rf 0 1k
vtest testdrive 0 {vdd}
rtest testdrive test 1k
vtavg tavgdrive 0 {vavg}
rtavg tavgdrive tavg 100
vtin tindrive 0 pwl(0 {vavg+0.05} 10u {vavg+0.05} 210u {vavg-0.15} 410u {vavg+0.05})
rtin tindrive tin 1k

.control
set wr_singlescale
set wr_vecnames
save v(tin) v(dout)
tran 50n 410u 0 0.2u
wrdata offset_sample.dat v(tin) v(dout)

* the same ramp with every mismatch term at zero
alterparam mc_mm_switch=0
reset
tran 50n 410u 0 0.2u
wrdata offset_nominal.dat v(tin) v(dout)
.endc
.end
