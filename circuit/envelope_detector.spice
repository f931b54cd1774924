.subckt envelope_detector rf env nbias vdd vss
* vdd stays in the port list, but nothing in the detector draws from it

* coupling capacitor, bottom plate on rf so its parasitic loads the coil
xc1 pump rf sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, keeps the pumped swing within 5% of rf

* clamp diode in the substrate
xd1 vss vss pump vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for a low clamp drop; wider only adds pump capacitance

* series diode in the substrate, bulk at vss: no well, so no junction of it faces vdd or env
* the isolated p-well was tried first; with its well diodes and vertical npn in the schematic, pump and
* env drifted up to 1 v with no carrier
xd2 pump pump env vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 um against the body effect of env; wider only couples more pump into env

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
