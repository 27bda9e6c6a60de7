* angdor: two-way doherty power amplifier macro
.subckt angdor rfip rfin rfout vpa vdd vss bias_en drv_en

xsplit rfip rfin ip in qp qn vbd vss splitter

* drivers: 5 load units (120 ohm) on each, from the same resistor unit and device.
* Four units on the auxiliary would leave its drains about 0.8 V above vss at ss_hot.
xdrvm ip in gmp gmn vbd vgm drv_en vdd vss driver loads=5
xdrva qp qn gap gan vbd vga drv_en vdd vss driver loads=5

xmain gmp gmn mp mn vcas vss stage
xaux gap gan ap an vcas vss stage

xcomb mp mn ap an vpa rfout vss combiner

xbias bias_en vdd vss vgm vga vcas vbd bias

* supply decoupling: 20 pF on vpa returns the centre-tap even harmonics on chip
xdpa vpa vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85 m=1
xddd vdd vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85 m=1
.ends angdor
