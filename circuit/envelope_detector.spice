.subckt envelope_detector rf env nbias vdd vss
* vdd stays in the port list, but nothing in the detector draws from it

* coupling capacitor, bottom plate on rf so its parasitic loads the coil
* four equal units, as the kit's generator stops at 30 um
xc1a pump rf sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 4.1 pf in all keeps the pumped swing at 97% of rf against the wide clamp
xc1b pump rf sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xc1c pump rf sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xc1d pump rf sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* clamp diode in the substrate
* the clamp's capacitance loads pump but not env, so it takes the low current density that
* lifts the envelope floor. four fingers put pump on the two inner diffusions, which halves
* its junction there.
xd1 vss vss pump vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=4 ad=34.8 as=23.2 pd=241.74 ps=161.16 $ wider loses more to pump capacitance than it gains in drop

* series diode in the substrate, bulk at vss: no well, so no junction of it faces vdd or env
* the isolated p-well was tried first; with its well diodes and vertical npn in the schematic, pump and
* env drifted up to 1 v with no carrier
xd2 pump pump env vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ its overlap couples pump into env and sets most of the ripple, and narrower costs floor

* hold capacitor
* the next stages' gates and the wires already put about 0.17 pf on env
xc2 env vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 0.17 pf, so the bleed falls at 0.076 to 0.18 v/us extracted and the ripple stays under 25 mv

* bleed sink, two reference units
xb1 env nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 40 na in all, as one unit would fall slower than the first circuit at ss_cold
xb2 env nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends envelope_detector
