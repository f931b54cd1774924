ramp bench: test mode, no carrier, tin from vavg + 50 mV down to vavg - 150 mV and back at 1 mV/us
.include ../circuit/regenslicer.spice
.include test_load.spice

.param vavg=0.65

vsupply vdd 0 {vdd}
xdut rf dout test tin tavg vdd 0 regenslicer

* the tester supplies vdd, so the coil is idle
rrf rf 0 1k

* tester: test high, tavg forced, tin ramped, each through its pad resistance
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
wrdata ramp.dat v(tin) v(dout)
.endc
.end
