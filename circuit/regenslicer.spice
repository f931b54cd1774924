.subckt regenslicer rf dout test tin tavg vdd vss

xenv rf env nbias vdd vss envelope_detector
xmux test env tin avg tavg env_sel vdd vss test_mux
xavg env_sel avg pbias vdd vss averaging_filter
xcmp env_sel avg dout pbias vdd vss comparator
xref pbias nbias vdd vss beta_reference

* wire loads between blocks
cw_rf rf vss 15f
cw_env env vss 10f
cw_env_sel env_sel vss 15f
cw_avg avg vss 15f
cw_dout dout vss 8f
cw_pbias pbias vss 20f
cw_nbias nbias vss 12f
cw_test test vss 5f
cw_tin tin vss 8f
cw_tavg tavg vss 8f

.ends regenslicer

.include envelope_detector.spice
.include test_mux.spice
.include averaging_filter.spice
.include comparator.spice
.include beta_reference.spice
