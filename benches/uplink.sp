uplink bench: the tag's answer 1101100 beside the receiver, then the reader's 3 us notch at 30% depth 20 us after tx_en falls
.include ../circuit/regenslicer.spice
.include ../circuit/clock_slicer.spice
.include ../circuit/load_switch.spice
.include carrier.spice
.include pads.spice
.include output_load.spice
.include average_preset.spice
.include average_wells.spice

.param amp=0.5
.param env0=0 pump0=0 avg0=0
.param tx_rise=5u tx_fall=72.5u notch_start=92.5u
.param bit_time={128/13.56e6} first_bit=5.4u

vsupply vdd 0 {vdd}
xdut rf dout test tin tavg vdd 0 regenslicer
xwells xdut.env_sel xdut.avg 0 average_wells

* reader's notch after the answer
vmod mod 0 pwl(0 1 {notch_start-50n} 1 {notch_start+50n} 0.7 {notch_start+2.95u} 0.7 {notch_start+3.05u} 1)

* load_modulator on its own supply, so that its power is measured alone
vmodulator vdd_modulator 0 {vdd}
xslicer rf tx_en clk vdd_modulator 0 clock_slicer
cclk clk 0 30f
xlogic clk tx_en tx_data mod_gate bit_clock vdd_modulator 0 bpsk_modulator_cosim
xswitch rf mod_gate vdd_modulator 0 load_switch
cbitclock bit_clock 0 5f

* the controller: tx_en, then tx_data changed in the middle of each bit, as on bit_clock's falling edge
* its edges are 1 ns, as a logic gate gives. with 100 ns edges ngspice once rejected a step inside tx_en's
* fall after Icarus had taken it, and d_cosim stopped on the time reversal
vtxen txen_drive 0 pwl(0 0 {tx_rise} 0 {tx_rise+1n} {vdd} {tx_fall} {vdd} {tx_fall+1n} 0)
rtxen txen_drive tx_en 1k
vtxdata txdata_drive 0 pwl(0 {vdd}
+ {first_bit+1.5*bit_time} {vdd} {first_bit+1.5*bit_time+1n} 0
+ {first_bit+2.5*bit_time} 0 {first_bit+2.5*bit_time+1n} {vdd}
+ {first_bit+4.5*bit_time} {vdd} {first_bit+4.5*bit_time+1n} 0)
rtxdata txdata_drive tx_data 1k

* the clock's edges, two a carrier period for 66 us, set this run's time steps, so its tolerance is
* eased to the simulator's default
.option reltol=1e-3

.ic v(xdut.env)={env0} v(xdut.xenv.pump)={pump0} v(xdut.avg)={avg0}

.control
set wr_singlescale
set wr_vecnames
save v(rf) v(carrier) v(mod) v(dout) v(clk) v(tx_en) v(bit_clock) v(mod_gate) i(vmodulator)
tran 2n 98u 0 2.5n
let t_last = time[length(time)-1]
if t_last < 98u - 1e-12
  echo Error: the transient ended at $&t_last s
  quit
end
let source_current = (v(carrier) - v(rf))/1k
let modulator_current = -i(vmodulator)
wrdata uplink.dat source_current v(clk) v(tx_en) v(bit_clock) v(mod) v(dout) modulator_current v(rf) v(mod_gate)
.endc
.end
