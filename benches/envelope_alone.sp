envelope bench, detector alone: idle level and ripple, biased by the bench and loaded by its next stages
.include ../circuit/envelope_detector.spice
.include ../circuit/test_mux.spice
.include ../circuit/averaging_filter.spice
.include ../circuit/comparator.spice
.include carrier.spice

.param amp=0.5

vsupply vdd 0 {vdd}
vmod mod 0 1

* nbias as the reference gives it, 100 nA into five diode units
ibias vdd nbias 100n
xnd1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd3 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd4 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd5 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pbias for the next stages, 100 nA out of five diode units
ipbias pbias 0 100n
xpd1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector and the stages that env drives, in normal mode
xenv rf env nbias vdd 0 envelope_detector
xmux test env tin avg tavg env_sel vdd 0 test_mux
xavg env_sel avg pbias vdd 0 averaging_filter
xcmp env_sel avg dout pbias vdd 0 comparator
rtest test 0 1k
ctin tin 0 1p
ctavg tavg 0 1p
cdout dout 0 5f

* top-level wire loads
cw_env env 0 10f
cw_env_sel env_sel 0 15f

* power-up: the coupling and hold capacitors start empty
.ic v(env)=0 v(xenv.pump)=0

.control
save v(rf) v(env)
tran 2n 20u 0 2.5n

* idle level over 54 carrier cycles
meas tran rf_peak max v(rf) from=16u to=19.98230u
meas tran env_level avg v(env) from=16u to=19.98230u
meas tran ripple pp v(env) from=16u to=19.98230u
if rf_peak > 0
  let rf_peak_mv = rf_peak*1000
  let env_mv = env_level*1000
  let ripple_mv = ripple*1000
  print rf_peak_mv env_mv ripple_mv
end
.endc
.end
