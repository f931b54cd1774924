.subckt envelope_detector rf env nbias vdd vss

* coupling capacitor, bottom plate on rf so its parasitic loads the coil
xc1 pump rf sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, keeps the pumped swing within 5% of rf

* clamp diode in the substrate
xd1 vss vss pump vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, 0.3 v clamp at 1 ua peak; wider only adds pump capacitance

* series diode in an isolated p-well tied to the pumped node
* the p-well follows the anode, so the forward-biased body lowers the drop by about 70 mV and the
* drain junction never conducts into env; the deep n-well sits on vdd
xd2 pump pump env pump sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ narrow, its gate capacitance couples pump into env
xdpw pump vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=40 perim=26 $ p-well of xd2 against the deep n-well
xddn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=110 perim=42 $ deep n-well against the substrate
xq1 vdd pump env vss sky130_fd_pr__npn_05v5_W1p00L1p00 $ vertical npn of the env diffusion, 2.9 um2 as three 1 um2 units
xq2 vdd pump env vss sky130_fd_pr__npn_05v5_W1p00L1p00
xq3 vdd pump env vss sky130_fd_pr__npn_05v5_W1p00L1p00

* hold capacitor
xc2 env vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.34 pf with the loads on env, 0.17 v/us fall with the bleed

* bleed sink, three reference units
xb1 env nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 60 na in all; more current costs diode drop
xb2 env nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 env nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw_pump pump vss 8f
cw_env env vss 6f

.ends envelope_detector
