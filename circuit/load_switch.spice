.subckt load_switch rf mod vdd vss

* gate buffer
xbuf1p modb mod vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf1n modb mod vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mod sees about 2 ff
xbuf2p gate modb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet's width, for rise and fall of about equal speed
xbuf2n gate modb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the switch's gate of a few femtofarads needs no more

* modulation capacitor, bottom plate on rf, so no junction sits on the coil
xcmod lmod rf sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pf, 0.87 pf at low cap, against 0.64 pf for a 10% index

* switch to vss
* two fingers put lmod on the shared inner drain, the least junction in series with the capacitor when off
xsw lmod gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ under 200 ohm at ss_cold, 2% of the capacitor's reactance

.ends load_switch
