* pseudo-differential cascode output stage: nfet_01v8 common source under nfet_g5v0d10v5
.subckt stage gp gn dp dn vcas vss

* common source: 40 fingers of 10 um carry 32 mA peak at vgs 1.2 V with 0.2 V across
xcsp sp gp vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=40 ad=58 as=61 pd=12 ps=32
xcsn sn gn vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=40 ad=58 as=61 pd=12 ps=32

* cascode: thick oxide takes the drain swing to 2 vpa, minimum length, twice the width for the knee
xcap dp vcas sp vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=80 ad=140 as=143 pd=28 ps=48
xcan dn vcas sn vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=80 ad=140 as=143 pd=28 ps=48

* estimated wire loads
cwgp gp vss 40f
cwgn gn vss 40f
cwsp sp vss 30f
cwsn sn vss 30f
cwdp dp vss 80f
cwdn dn vss 80f
cwc vcas vss 60f
.ends stage
