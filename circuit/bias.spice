* constant-gm bias generator with start-up and power-down
.subckt bias en vdd vss vgm vga vcas vbd aux_drop_l=2.85 aux_rest_l=19

* enable divider: 1.0 kohm over 50 kohm puts the enable gates 39 mV below vdd at 1.98 V.
* A thin gate on the pin itself holds exactly vdd to vss, so any carrier ripple on the line
* or on enb at psat takes it past 1.98 V. A quarter of the drivers' divider resistance, so
* that vcas falls before their tail switches open.
xens en eni vss sky130_fd_pr__res_high_po w=2 l=4.99
xenb eni vss vss sky130_fd_pr__res_high_po w=0.69 l=106

* enable inverter: sized for the switch gates below
xinp enb eni vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.6 ps=17
xinn enb eni vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6

* constant-gm core, 24.5 uA a branch at tt
* w/l of 40 keeps the nfets near weak inversion, where the current follows T/R rather than
* the mobility. This holds the ss_cold reference at 0.7 of tt instead of 0.6.
xn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=81 ps=81
xn2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=40 l=1 m=4 mult=4 ad=11.6 as=11.6 pd=81 ps=81
xrs rs vss vss sky130_fd_pr__res_high_po w=1 l=5.5
xp3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xp4 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41

* start-up
* The kick pulls pg to vss instead of shorting pg to ng, because |vtp| + vtn exceeds 1.62 V
* at ss_cold and a short between the two diodes is a stable off state there.
xsup su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xsdn su ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=21 ps=21
xsin pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xsof su enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* main gate bias replica
* 18 of the stage's 180 fingers at 14 units, so the stage draws 10 times the replica
* current. The replica runs at over twice the first cut's current to lower its 1/gm,
* which holds vgm within 10 mV while the gates rectify at full drive. 14 units rather
* than 12 buy 0.4 dB of gain at the fast, hot corners.
xprp vgm pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=14 mult=14 ad=5.8 as=5.8 pd=41 ps=41
xrep rps vgm vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=18 ad=29.7 as=29.7 pd=186 ps=186
xrec vgm vcas rps vss sky130_fd_pr__nfet_g5v0d10v5 w=360 l=0.5 nf=36 ad=52.2 as=52.2 pd=370 ps=370

* auxiliary gate bias: its own replica, so its mismatch is drawn apart from the main's.
* 28 units: 12 for the replica and 16 across ra for the class-c depth. Of the drop current,
* 3 units come from the mirror, which rises with temperature, and about four fifths from rb,
* which carries vga and so falls with it. The depth then falls with temperature: 146 mV at
* ff_cold and 164 mV at ss_cold, 136 mV at tt, 128 mV at ss_hot and 117 mV on fast devices
* at 105 C. The auxiliary turns on sooner where it is hot, which holds AM-PM at vpa 2.5 V,
* and later at ff_cold, which holds its cost there.
xpra rta pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=28 mult=28 ad=5.8 as=5.8 pd=41 ps=41
xrpa rpa rta vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=18 ad=29.7 as=29.7 pd=186 ps=186
xrca rta vcas rpa vss sky130_fd_pr__nfet_g5v0d10v5 w=360 l=0.5 nf=36 ad=52.2 as=52.2 pd=370 ps=370
xra rta vga vss sky130_fd_pr__res_high_po w=4 l={aux_drop_l}
xrb vga vss vss sky130_fd_pr__res_high_po w=4 l={aux_rest_l}
xsna vga ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 m=3 mult=3 ad=11.6 as=11.6 pd=81 ps=81

* cascode gate: thick diode plus a 1 kohm drop at 24 units, about 1.1 kohm, settling in
* 25 ns with the cascode gates and 10 pF of decoupling against the drains' second harmonic
xpcs vcas pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=24 mult=24 ad=5.8 as=5.8 pd=41 ps=41
xrc vcas cd vss sky130_fd_pr__res_high_po w=2 l=6
xcd cd cd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=11.6 pd=82 ps=82
xccs vcas vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 m=1

* gate bias decoupling: shunts the second harmonic that the gate feeds bring back,
* which the replica diodes would otherwise rectify into a sag of vgm and vga
xcgm vgm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=1
xcga vga vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=1

* driver bias: 9 units into a 10.5 um diode, 4.5 mA a driver side at tt
* The diode's source sits on a replica of the drivers' tail switch, scaled to its current.
* Without it the switch degenerated the pairs at ss_hot to 3.8 mA a side.
xpbd vbd pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=9 mult=9 ad=5.8 as=5.8 pd=41 ps=41
xbd vbd vbd sbd vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=2 ad=1.52 as=3.05 pd=11.1 ps=22.2
xbsw sbd eni vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=0.15 ad=0.76 as=0.76 pd=5.83 ps=5.83

* power-down
* The vcas switch is 25 times the gate switches, so vcas falls within 1 ns despite the cascode
* gates, long before the stage gates behind their feeds.
xoffp pg eni vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xoffn ng enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xoffc vcas enb vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=52 ps=62
xoffm vgm enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xoffa vga enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xoffb vbd enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6

* estimated wire loads
cwpg pg vss 20f
cwng ng vss 20f
cwsu su vss 5f
cwvgm vgm vss 30f
cwvga vga vss 30f
cwvcas vcas vss 40f
cwrta rta vss 30f
cwcd cd vss 10f
cwvbd vbd vss 30f
cwsbd sbd vss 5f
cwenb enb vss 15f
cweni eni vss 10f
.ends bias
