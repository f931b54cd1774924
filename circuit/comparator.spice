.subckt comparator inp inn out pbias vdd vss

* tail from seven bias units
xtail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail5 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail6 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail7 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ratioed input pair, five units on inn
* the unit area of 25.6 um2 sets a random offset sigma near 4 mv, and w/l = 10 holds the pair
* in weak inversion, where the built-in offset is n ut ln(5 x 4/3). a fifth unit
* rather than four moves the rising trip away from the idle envelope, which shortens the pulse
* after a full-depth notch
xinp  left  inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn1 right inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn2 right inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn3 right inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn4 right inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn5 right inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1.6 ad=4.64 as=4.64 pd=32.58 ps=32.58

* latch loads
* the cross-coupled devices are 4/3 as wide as the diodes, which sets the hysteresis.
* long narrow channels bias the loads in moderate inversion, so their threshold mismatch
* reaches the input at about 0.65 of its value instead of 1
xdl left  left  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdr right right vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl left  right vss vss sky130_fd_pr__nfet_01v8_lvt w=0.56 l=8.4 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
xcr right left  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.56 l=8.4 ad=0.1624 as=0.1624 pd=1.7 ps=1.7

* mirror to single-ended node
* xsr is regular vt and long to hold its static current near 45 nA while right is high.
* xsl is low vt and short so it wins over the three xpm units as soon as left rises.
xsr  mirror right  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl  single left   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd  mirror mirror vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm1 single mirror vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm2 single mirror vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm3 single mirror vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
* long channels limit the crowbar current while single slews
xbn out single vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp out single vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
