modulation bench: carrier with the load switch held off, then on, and the 13.56 MHz fundamentals of the source current and rf in each state
.include ../circuit/regenslicer.spice
.include ../circuit/load_switch.spice
.include ../circuit/clock_slicer.spice
.include carrier.spice
.include pads.spice
.include output_load.spice

.param amp=0.5
.param switch_on=7u
.csparam carrier_frequency={fcarrier}
.csparam carrier_amplitude={amp}
.csparam source_resistance={rsource}

vsupply vdd 0 {vdd}
vmod mod 0 1
xdut rf dout test tin tavg vdd 0 regenslicer

* switch control through 1 kohm, off then on
vswitch switch_drive 0 pwl(0 0 {switch_on} 0 {switch_on+2n} {vdd})
rswitch switch_drive lm_mod 1k
vsense rf switch_rf 0
xswitch switch_rf lm_mod vdd 0 load_switch

* the clock slicer idle, as in load_modulator with tx_en low
vtxen txen_drive 0 0
rtxen txen_drive tx_en 1k
xslicer rf tx_en clk vdd 0 clock_slicer
cclk clk 0 30f

.control
save v(rf) v(carrier) i(vsense)

* the loaded tank settles in well under 1 us, and the switch's first clamp is over within a cycle
tran 1n 13.5u 0 1n

* windows of 40 carrier cycles, each ending before the next change
let omega = 2*pi*carrier_frequency
let window = 40/carrier_frequency
let off_start = 4e-6
let on_start = 10.5e-6
let t_last = time[length(time)-1]
if t_last < on_start + window - 1e-12
  echo Error: the transient ended at $&t_last s, before the last window
  quit
end

let source_current = (v(carrier) - v(rf))/source_resistance
let switch_current = i(vsense)
let rf_sin = v(rf)*sin(omega*time)
let rf_cos = v(rf)*cos(omega*time)
let source_sin = source_current*sin(omega*time)
let source_cos = source_current*cos(omega*time)
let switch_sin = switch_current*sin(omega*time)
let switch_cos = switch_current*cos(omega*time)

* a failed meas keeps the value its vector had, so each starts at one that no measure returns
let off_end = off_start + window
let rf_off_sin = 1e99
let rf_off_cos = 1e99
let source_off_sin = 1e99
let source_off_cos = 1e99
let switch_off_sin = 1e99
let switch_off_cos = 1e99
meas tran rf_off_sin integ rf_sin from=$&off_start to=$&off_end
meas tran rf_off_cos integ rf_cos from=$&off_start to=$&off_end
meas tran source_off_sin integ source_sin from=$&off_start to=$&off_end
meas tran source_off_cos integ source_cos from=$&off_start to=$&off_end
meas tran switch_off_sin integ switch_sin from=$&off_start to=$&off_end
meas tran switch_off_cos integ switch_cos from=$&off_start to=$&off_end
if rf_off_sin >= 1e99 | rf_off_cos >= 1e99 | source_off_sin >= 1e99 | source_off_cos >= 1e99 | switch_off_sin >= 1e99 | switch_off_cos >= 1e99
  echo Error: a measure of the off-state fundamentals failed
  quit
end

let on_end = on_start + window
let rf_on_sin = 1e99
let rf_on_cos = 1e99
let source_on_sin = 1e99
let source_on_cos = 1e99
meas tran rf_on_sin integ rf_sin from=$&on_start to=$&on_end
meas tran rf_on_cos integ rf_cos from=$&on_start to=$&on_end
meas tran source_on_sin integ source_sin from=$&on_start to=$&on_end
meas tran source_on_cos integ source_cos from=$&on_start to=$&on_end
if rf_on_sin >= 1e99 | rf_on_cos >= 1e99 | source_on_sin >= 1e99 | source_on_cos >= 1e99
  echo Error: a measure of the on-state fundamentals failed
  quit
end

* phasors, real part in phase with the carrier
let scale = 2/window
let rf_off = scale*sqrt(rf_off_sin^2 + rf_off_cos^2)
let rf_on = scale*sqrt(rf_on_sin^2 + rf_on_cos^2)
if abs(rf_off/carrier_amplitude - 1) > 0.05
  echo Error: the off-state fundamental of rf is $&rf_off V against $&carrier_amplitude V peak
  quit
end
let source_off_real = scale*source_off_sin
let source_off_imaginary = scale*source_off_cos
let source_change_real = scale*source_on_sin - source_off_real
let source_change_imaginary = scale*source_on_cos - source_off_imaginary
let mod_index_pct = 100*sqrt((source_change_real^2 + source_change_imaginary^2)/(source_off_real^2 + source_off_imaginary^2))
let rf_index_pct = 100*abs(rf_on - rf_off)/(rf_on + rf_off)

* the switch's own off-state admittance at rf, for the tank's tuning
let rf_real = scale*rf_off_sin
let rf_imaginary = scale*rf_off_cos
let switch_real = scale*switch_off_sin
let switch_imaginary = scale*switch_off_cos
let rf_squared = rf_real^2 + rf_imaginary^2
let switch_conductance = (switch_real*rf_real + switch_imaginary*rf_imaginary)/rf_squared
let switch_susceptance = (switch_imaginary*rf_real - switch_real*rf_imaginary)/rf_squared
let switch_off_cin_ff = switch_susceptance/omega*1e15
let switch_off_gpar_ns = switch_conductance*1e9
let rf_off_mv = rf_off*1000
let rf_on_mv = rf_on*1000
print mod_index_pct rf_index_pct rf_off_mv rf_on_mv switch_off_cin_ff switch_off_gpar_ns
.endc
.end
