* no bench instantiates this top yet: the uplink bench places its three blocks itself, with the logic
* in Icarus through d_cosim in place of these cells, which are too slow for the whole answer
.subckt load_modulator rf tx_en tx_data bit_clock vdd vss

xslicer rf tx_en clk vdd vss clock_slicer
xlogic clk tx_en tx_data mod bit_clock vdd vss bpsk_modulator
xswitch rf mod vdd vss load_switch

.ends load_modulator

.include clock_slicer.spice
.include load_switch.spice
.include ../build/flow/bpsk_modulator.spice
