comparator bench: trips from a slow ramp, then delays for 20 mV of overdrive, with the flip-flop as load
.include ../circuit/regenslicer.spice

.param vavg=0.4

vsupply vdd 0 {vdd}

* bias from the macro's own reference
xref pbias nbias vdd 0 beta_reference

.include comparator_core.spice
.end
