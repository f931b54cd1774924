rf input bench: capacitance and parallel resistance of the rf pin at 13.56 MHz, from the fundamental of its current
.include ../circuit/regenslicer.spice
.include pads.spice
.include output_load.spice

.param amp=0.5 fcarrier=13.56e6
.csparam carrier_frequency={fcarrier}
.csparam carrier_amplitude={amp}

vsupply vdd 0 {vdd}
vrf rf 0 sin(0 {amp} {fcarrier})
xdut rf dout test tin tavg vdd 0 regenslicer

.control
save v(rf) i(vrf)

* carrier from power-up, with no presets
* env settles slowest at ss_cold and 0.5 V, where the resistance still moves 2% from 20 to 30 us
* and 0.2% from 30 to 40 us. avg lags env by over 100 mV at 30 us, but presetting it moves the
* figures by under 0.5%.
* the step is held to 1 ns, as at 2.5 ns the trapezoidal current reads the capacitance 0.35% high
tran 1n 30u 0 1n

* window of the last 40 carrier cycles
let omega = 2*pi*carrier_frequency
let t_end = 30e-6
let t_start = t_end - 40/carrier_frequency
let window = t_end - t_start
let t_last = time[length(time)-1]
* meas clamps a window that runs past the data and returns 0 rather than failing, so the end is checked
if t_last < t_end - 1e-12
  echo Error: the transient ended at $&t_last s and the window ends at 30 us
  quit
end

* fundamentals of rf's voltage and current
* a failed meas keeps the value its vector had, so each starts at one that no measure returns
let current = -i(vrf)
let voltage_sin_product = v(rf)*sin(omega*time)
let voltage_cos_product = v(rf)*cos(omega*time)
let current_sin_product = current*sin(omega*time)
let current_cos_product = current*cos(omega*time)
let voltage_sin = 1e99
let voltage_cos = 1e99
let current_sin = 1e99
let current_cos = 1e99
meas tran voltage_sin integ voltage_sin_product from=$&t_start to=$&t_end
meas tran voltage_cos integ voltage_cos_product from=$&t_start to=$&t_end
meas tran current_sin integ current_sin_product from=$&t_start to=$&t_end
meas tran current_cos integ current_cos_product from=$&t_start to=$&t_end
if voltage_sin >= 1e99 | voltage_cos >= 1e99 | current_sin >= 1e99 | current_cos >= 1e99
  echo Error: a measure of the fundamentals failed
  quit
end
let voltage_real = 2*voltage_sin/window
let voltage_imaginary = 2*voltage_cos/window
let current_real = 2*current_sin/window
let current_imaginary = 2*current_cos/window

* the source is ideal, so a fundamental off amp means the window or the frequency is wrong
let voltage_squared = voltage_real^2 + voltage_imaginary^2
let rf_amplitude = sqrt(voltage_squared)
if abs(rf_amplitude/carrier_amplitude - 1) > 1e-3
  echo Error: the fundamental of rf is $&rf_amplitude V against $&carrier_amplitude V peak
  quit
end

* admittance, current over voltage
let conductance = (current_real*voltage_real + current_imaginary*voltage_imaginary)/voltage_squared
let susceptance = (current_imaginary*voltage_real - current_real*voltage_imaginary)/voltage_squared
if conductance <= 0 | susceptance <= 0
  echo Error: the input admittance has no positive parallel resistance and capacitance: G = $&conductance S and B = $&susceptance S
  quit
end
let rf_cin_ff = susceptance/omega*1e15
let rf_rpar_mohm = 1/conductance/1e6
print rf_cin_ff rf_rpar_mohm
.endc
.end
