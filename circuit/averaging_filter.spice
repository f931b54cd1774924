.subckt averaging_filter in avg pbias vdd vss

* pseudo-resistor, each well on its own source
* the wells' diodes to the substrate sit in benches/average_wells.spice, because the extraction
* has no well diode and LVS would find them missing from the layout
xmra mid mid in in sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size keeps the load on in small
xmrb mid mid avg avg sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* averaging capacitor, about 3 pF
xca1 avg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=25
xca2 avg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=25

* tail, eight pbias units in series for about 2 nA at ss_cold
xt1 vdd pbias t1 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2 t1 pbias t2 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3 t2 pbias t3 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4 t3 pbias t4 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt5 t4 pbias t5 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt6 t5 pbias t6 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt7 t6 pbias t7 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt8 t7 pbias tail vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, one unit on in against eight in series on avg, so the follower sources the
* full tail upward but sinks only about a ninth of it during a notch. both sides stay in
* weak inversion. wells stay at vdd because a well on the tail would couple the notch edge
* into avg.
* a series stack conducts more than its length alone gives, by 10 to 19% for this pfet stack
* and most in the fs section, so the input unit is made 9% wider than a feedback unit to centre
* the dc error over the corners.
xpi1 dg in tail vdd sky130_fd_pr__pfet_01v8_lvt w=8.7 l=6.2 nf=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 $ 54 um2, one gate keeps the load on in small

* feedback stack
xpf1 f1 avg tail vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=6.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf2 f2 avg f1 vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=6.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf3 f3 avg f2 vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=6.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf4 f4 avg f3 vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=6.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf5 f5 avg f4 vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=6.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf6 f6 avg f5 vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=6.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf7 f7 avg f6 vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=6.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf8 avg avg f7 vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=6.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror, 8:1
* no cascode, so avg can go down to 0.1 V. the diode is stacked as well as the output, which
* narrows the spread of the dc error over the corners, and the long output stack keeps the
* drain-voltage error small. the wide diode holds dg near 0.25 V so the input unit stays
* saturated.
xnd1 dg dg d1 vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=8.0 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 512 um2 of diode keeps the mirror share of the offset small
xnd2 d1 dg vss vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=8.0 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnd3 dg dg d2 vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=8.0 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnd4 d2 dg vss vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=8.0 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xno1 avg dg m1 vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=8.0 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xno2 m1 dg m2 vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=8.0 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xno3 m2 dg m3 vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=8.0 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xno4 m3 dg m4 vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=8.0 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xno5 m4 dg m5 vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=8.0 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xno6 m5 dg m6 vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=8.0 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xno7 m6 dg m7 vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=8.0 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xno8 m7 dg vss vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=8.0 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* hold
* until dg has charged, the follower cannot sink, and what lifts avg during a supply ramp (the
* feedback gates over wells on vdd, the pseudo-resistor from an unloaded env, the tail's charge)
* would keep dout high for milliseconds. xhs ties avg to in while the detector unit on dg carries
* less than the pull-up, and opens with dg 13 to 22 mv short of its level. the output stack's nodes
* would float up to avg meanwhile and then take hundreds of microseconds to drain, so avg crept 20 to
* 30 mv above in after the release until xhm held them down
xhp1 hold pbias hp1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight in series, about a quarter of the tail
xhp2 hp1 pbias hp2 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp3 hp2 pbias hp3 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp4 hp3 pbias hp4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp5 hp4 pbias hp5 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp6 hp5 pbias hp6 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp7 hp6 pbias hp7 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp8 hp7 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhd hold dg vss vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=8.0 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one mirror unit, so the release tracks dg's level
xhc hold vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ the pull-up needs pbias, so the ramp itself lifts hold
xhm m1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the output stack's nodes low, so its current follows dg at release
xhs avg hold in vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standard threshold, for picoamps across a deep notch

.ends averaging_filter
