.subckt clock_slicer rf tx_en clk vdd vss

* complement of tx_en
xenp enb tx_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest, it drives three static gates
xenn enb tx_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest

* coupling capacitor, bottom plate on rf
xcc in rf sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.21 pf, so in carries 80% of rf and the corner with the divider is near 0.7 mhz

* divider switches
* with tx_en low the upper end is pulled to vss rather than left open. a floating in sat near vdd,
* and the carrier at the divider's end then pumped nanoamps into vdd through the upper switch.
xdivp rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.35 um, as at 0.15 um it leaks nanoamps at ff_hot and fs_hot; drops millivolts at 0.45 ua
xdivq rtop enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest, holds in at vss through the divider
xdivn rbot tx_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest, drops millivolts at 0.45 ua

* upper half of the divider, 12 x 150 um
xrup1 in up1 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150 $ 2.0 mohm a side, so 1 mohm against the coupling capacitor settles well within 1 us
xrup2 up1 up2 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrup3 up2 up3 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrup4 up3 up4 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrup5 up4 up5 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrup6 up5 up6 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrup7 up6 up7 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrup8 up7 up8 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrup9 up8 up9 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrup10 up9 up10 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrup11 up10 up11 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrup12 up11 rtop vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150

* lower half
xrdn1 in dn1 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150 $ matches the upper half, so in sits at vdd/2
xrdn2 dn1 dn2 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrdn3 dn2 dn3 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrdn4 dn3 dn4 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrdn5 dn4 dn5 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrdn6 dn5 dn6 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrdn7 dn6 dn7 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrdn8 dn7 dn8 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrdn9 dn8 dn9 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrdn10 dn9 dn10 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrdn11 dn10 dn11 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150
xrdn12 dn11 rbot vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=150

* current-limited inverter
xhead head enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the pull-up to a few ua
xinp slow in head vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low threshold, as a pfet_01v8 puts the trip 0.2 v below vdd/2
xinn slow in foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as long as xinp, which keeps the trip within 0.11 v of vdd/2 at the five corners
xfoot foot tx_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the pull-down to a few ua
xhold slow tx_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds slow high, and so clk low, while tx_en is low

* output inverter
xoutp clk slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 0.35 um, as at 0.15 um it leaks 20 na at ff_hot while clk is held low; rises in 1.4 ns into 30 ff
xoutn clk slow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ falls in 1 ns into 30 ff

* wire loads
cw_in in vss 3f
cw_slow slow vss 2f
cw_enb enb vss 3f

.ends clock_slicer
