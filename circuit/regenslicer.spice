.subckt regenslicer rf dout test tin tavg vdd vss

xenv rf env nbias vdd vss envelope_detector
xmux test env tin avg tavg env_sel vdd vss test_mux
xavg env_sel avg pbias vdd vss averaging_filter
xcmp env_sel avg dout pbias vdd vss comparator
xref pbias nbias vdd vss beta_reference

.ends regenslicer

.include envelope_detector.spice
.include test_mux.spice
.include averaging_filter.spice
.include comparator.spice
.include beta_reference.spice
