* angdor: two-way doherty power amplifier macro
.subckt angdor rfip rfin rfout vpa vdd vss bias_en drv_en

xsplit rfip rfin ip in qp qn vbd vss splitter

* drivers: 5 load units (120 ohm) on the main, 4 (150 ohm) on the auxiliary, from the
* same resistor unit and device; with the stage gates as load the auxiliary gate swings
* only 1.03 to 1.10 times the main one at 900 MHz
xdrvm ip in gmp gmn vbd vgm drv_en vdd vss driver loads=5
xdrva qp qn gap gan vbd vga drv_en vdd vss driver loads=4

xmain gmp gmn mp mn vcas vss stage
xaux gap gan ap an vcas vss stage

xcomb mp mn ap an vpa rfout vss combiner

xbias bias_en vdd vss vgm vga vcas vbd bias

* supply decoupling: 20 pF on vpa returns the centre-tap even harmonics on chip
xdpa vpa vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85 m=1
xddd vdd vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85 m=1
.ends angdor
