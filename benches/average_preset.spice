* holds env at the pre-run's level for the operating point that presets avg
* rpreset is 1 ohm for that operating point only and 1e15 ohm in every transient, where it
* carries under 1e-16 A against the detector's 60 nA bleed
.param rpreset=1e15
vpreset preset 0 {env0}
rpreset preset xdut.env {rpreset}
