startup bench: the macro with vdd ramped from 0 in 10 us, against a twin forced into its live state
.include ../circuit/regenslicer.spice

* ramped macro
vramp vddramp 0 pwl(0 0 0.1u 0 10.1u {vdd})
xramp rframp doutramp testramp tinramp tavgramp vddramp 0 regenslicer
rrframp rframp 0 1k
rtestramp testramp 0 1k
ctinramp tinramp 0 1p
ctavgramp tavgramp 0 1p
cdoutramp doutramp 0 2f

* twin at constant vdd, its pbias pulled down for 1 us so it starts whatever its start-up does
vlive vddlive 0 {vdd}
xlive rflive doutlive testlive tinlive tavglive vddlive 0 regenslicer
rrflive rflive 0 1k
rtestlive testlive 0 1k
ctinlive tinlive 0 1p
ctavglive tavglive 0 1p
cdoutlive doutlive 0 2f
ikick xlive.pbias 0 pulse(0 1u 1u 20n 20n 1u 1)

* replicas of one pbias unit, a fifth of the reference current, into diode loads
xrepramp mramp xramp.pbias vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
viramp mramp lramp 0
xloadramp lramp lramp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplive mlive xlive.pbias vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vilive mlive llive 0
xloadlive llive llive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set wr_singlescale
set wr_vecnames
save i(viramp) i(vilive)
tran 20n 70u 0 50n
wrdata startup.dat i(viramp) i(vilive)
.endc
.end
