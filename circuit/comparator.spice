.subckt comparator inp inn out pbias vdd vss

* tail, nine bias units
xtail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 180 na, with the sinks about 0.17 uw more than seven units, for the short notch at 0 c
xtail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail5 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail6 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail7 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail8 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail9 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ratioed input pair, five units on inn
* each unit is 25.6 um2 for an offset share near 2 mv, at w/l = 10 so the pair stays in weak
* inversion and the built-in offset is n ut ln 5. the pair's drains sit on the folding nodes,
* about 0.15 v, so inp stays saturated with its gate at 0 v
xinp  foldl inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn1 foldr inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn2 foldr inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn3 foldr inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn4 foldr inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn5 foldr inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1.6 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sink bias
* two bias units in series, twice, carry one unit of current with four times the area, so the
* sinks track the tail without a large mirror error
xsb1 sinkb pbias sbmid1 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2 sbmid1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb3 sinkb pbias sbmid2 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb4 sbmid2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd  sinkb sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink bias kick
* one bias unit alone charges the sinks' gates in about 30 us after the reference starts, and until
* then single floats and dout sits high at the hot corners. xkk lifts sinkb until the two sink units
* on kick outrun the half unit that pulls kick up; sinkb overshoots by up to 0.2 v and settles back
* through xsd in about 20 us
xkp1 kick pbias kmid vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a bias unit, as in the sink bias
xkp2 kmid pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd1 kick sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink units, so the kick stops at a fixed fraction of the sinks' current
xkd2 kick sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkk vdd kick sinkb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower from vdd, off with kick near 10 mv

* folding sinks
* long units give the sinks a large area, because their threshold mismatch reaches the input
* about twice over (1.8 to 2 mv per mv). the tenth unit on foldr moves both trips about 4 mv toward the
* average, which splits the margin between the lone 2 us notch at 0 c and the deep 3 us notch at ff_hot
xsl1 foldl sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsl2 foldl sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsl3 foldl sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsl4 foldl sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsl5 foldl sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsl6 foldl sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsl7 foldl sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsl8 foldl sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsl9 foldl sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1 foldr sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2 foldr sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr3 foldr sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr4 foldr sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr5 foldr sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr6 foldr sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr7 foldr sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr8 foldr sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr9 foldr sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr10 foldr sinkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascodes
* low-vt and wide on the sink diode's gate, so the folding nodes sit one threshold difference
* above vss with no bias branch of their own
xcl left  sinkb foldl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcr right sinkb foldr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch loads, three diode units and four cross-coupled units a side
* low-vt units sit 0.2 to 0.6 v below vdd where the standard pfet sat 0.8 to 0.95 v below, so
* the latch swings less and switches in about 60% of the time at 0 c. the 4/3 ratio and l = 3 keep
* the hysteresis above 15 mv at fs_hot, where the low-vt units run deepest in weak inversion
xdl1 left  left  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl2 left  left  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl3 left  left  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdr1 right right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdr2 right right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdr3 right right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxl1 left  right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxl2 left  right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxl3 left  right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxl4 left  right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxr1 right left  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxr2 right left  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxr3 right left  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxr4 right left  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage, one latch unit a side
* each mirrors one diode unit of three, so the branch carries about a third of its side's current
xol single left  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xor mirror right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms single mirror vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
* long channels limit the crowbar current while single slews
xbn out single vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp out single vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
