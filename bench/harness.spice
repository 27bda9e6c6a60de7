* the macro's blocks wired as in circuit/angdor.spice, opened up for benches:
* ammeters at the stage drains, the enables split, and the auxiliary gate bias
* brought out on vgaux so a bench can hold the auxiliary stage off or bias it
* like the main one
.subckt harness rfip rfin rfout vpa vdd vss bias_en drv_en drv_en_aux vgm vga vgaux vcas vbd

xsplit rfip rfin ip in qp qn vbd vss splitter
xdrvm ip in gmp gmn vbd vgm drv_en vdd vss driver loads=5
xdrva qp qn gap gan vbd vgaux drv_en_aux vdd vss driver loads=4
xmain gmp gmn mps mns vcas vss stage
xaux gap gan aps ans vcas vss stage
vimp mp mps 0
vimn mn mns 0
viap ap aps 0
vian an ans 0
xcomb mp mn ap an vpa rfout vss combiner
xbias bias_en vdd vss vgm vga vcas vbd bias
xdpa vpa vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85 m=1
xddd vdd vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85 m=1
.ends harness
