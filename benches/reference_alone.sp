reference bench, beta reference alone: settling after a 10 us supply ramp, against a twin forced into its live state
.include ../circuit/beta_reference.spice

* ramped reference
vramp vddramp 0 pwl(0 0 0.1u 0 10.1u {vdd})
xreframp pbiasramp nbiasramp vddramp 0 beta_reference

* tail and mirror gates of the comparator and the averager on pbias, drains on vss
xplramp1 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp2 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp3 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp4 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp5 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp6 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp7 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp8 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp9 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp10 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp11 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp12 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp13 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp14 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp15 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp16 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp17 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp18 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp19 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp20 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp21 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplramp22 0 pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the envelope detector's bleed units on nbias
xnlramp1 vddramp nbiasramp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnlramp2 vddramp nbiasramp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* one more pbias unit as the replica, a fifth of the reference current, into a diode load
xrepramp mramp pbiasramp vddramp vddramp sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
viramp mramp lramp 0
xloadramp lramp lramp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* twin at constant vdd, its pbias pulled down for 1 us so it starts whatever its start-up does
vlive vddlive 0 {vdd}
xreflive pbiaslive nbiaslive vddlive 0 beta_reference
ikick pbiaslive 0 pulse(0 1u 1u 20n 20n 1u 1)

* tail and mirror gates of the comparator and the averager on pbias, drains on vss
xpllive1 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive2 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive3 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive4 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive5 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive6 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive7 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive8 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive9 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive10 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive11 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive12 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive13 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive14 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive15 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive16 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive17 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive18 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive19 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive20 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive21 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpllive22 0 pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the envelope detector's bleed units on nbias
xnllive1 vddlive nbiaslive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnllive2 vddlive nbiaslive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* one more pbias unit as the replica, a fifth of the reference current, into a diode load
xreplive mlive pbiaslive vddlive vddlive sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vilive mlive llive 0
xloadlive llive llive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set wr_singlescale
set wr_vecnames
save i(viramp) i(vilive)
tran 20n 70u 0 50n
wrdata reference.dat i(viramp) i(vilive)
.endc
.end
