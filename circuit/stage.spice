* pseudo-differential cascode output stage: nfet_01v8 common source under nfet_g5v0d10v5
.subckt stage gp gn dp dn vcas vss

* common source: 90 fingers of 10 um, wide enough that the auxiliary reaches the main's
* current at psat with the 0.5 V gate swing its driver can give at ss_hot
xcsp sp gp vss vss sky130_fd_pr__nfet_01v8 w=900 l=0.15 nf=90 ad=148.5 as=148.5 pd=930 ps=930
xcsn sn gn vss vss sky130_fd_pr__nfet_01v8 w=900 l=0.15 nf=90 ad=148.5 as=148.5 pd=930 ps=930

* cascode: thick oxide takes the drain swing to 2 vpa, minimum length, twice the width for the knee
xcap dp vcas sp vss sky130_fd_pr__nfet_g5v0d10v5 w=1800 l=0.5 nf=180 ad=261 as=261 pd=1852 ps=1852
xcan dn vcas sn vss sky130_fd_pr__nfet_g5v0d10v5 w=1800 l=0.5 nf=180 ad=261 as=261 pd=1852 ps=1852

.ends stage
