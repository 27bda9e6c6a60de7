* class-a pseudo-differential driver with resistor loads; en steers the pair's
* current into a dummy on the same loads, so the output dc level never moves
.subckt driver inp inn outp outn vbias vgate en vdd vss loads=6

* input pair: 40 units of 5 um, 19 times the bias diode. The diode sits on a replica of
* the tail switch, so the pair follows the reference (4.5 mA a side at tt, 4.3 at ss_hot).
xmp dn inp tail vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=33 as=33 pd=213 ps=213
xmn dp inn tail vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=33 as=33 pd=213 ps=213

* dummy pair: same devices on the bias, carries the current while en is low
xdp dn vbias dtail vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=33 as=33 pd=213 ps=213
xdn dp vbias dtail vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=33 as=33 pd=213 ps=213

* enable divider: the bias's ratio, so the tail switch and its replica there share one gate
* voltage, 39 mV below vdd, which leaves room for the tail ripple on xsw's gate. 4 kohm with
* the switch gates opens the tails about 1 ns after en falls. Opened before vcas falls, they
* let the driver drains rise 0.5 V and kick the stage gates on while the cascodes conduct.
xens en eni vss sky130_fd_pr__res_high_po w=0.5 l=4.99
xenb eni vss vss sky130_fd_pr__res_high_po w=0.69 l=424

* steering switches: about 8 ohm on at tt, 0.12 V at 15 mA under full drive
xsw tail eni vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=16.5 as=16.5 pd=107 ps=107
xsd dtail enb vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=16.5 as=16.5 pd=107 ps=107

* enable inverter: drives two switch gates of 0.2 pF in under 1 ns
xinp enb eni vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
xinn enb eni vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* loads: units of 600 ohm in parallel, so gain ratios between drivers track; a dc drop of
* 0.54 V at 5 units. Under drive the pair's mean current rises, so a
* gate can swing up by more than its drop (0.62 V on the main at tt, vpa 2.5 V).
xrlp vdd dp vss sky130_fd_pr__res_high_po w=2 l=2.46 m={loads} mult={loads}
xrln vdd dn vss sky130_fd_pr__res_high_po w=2 l=2.46 m={loads} mult={loads}

* coupling to the stage gates: 10 pF puts 89% of the driver swing on the 1.26 pF stage
* gate, which raises the gate's ceiling at vdd 1.62 V, where the drivers clip at psat
xccp dp outp sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 m=1
xccn dn outn sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 m=1

* gate bias feeds: 1.4 kohm keeps the coupling's 14 ns time constant. They also pass more
* of the aux gate's shift under drive into vga, whose recovery sets the settling at ss_cold.
xrfp vgate outp vss sky130_fd_pr__res_high_po w=1.43 l=4.99
xrfn vgate outn vss sky130_fd_pr__res_high_po w=1.43 l=4.99

* estimated wire loads
cwdp dp vss 30f
cwdn dn vss 30f
cwop outp vss 40f
cwon outn vss 40f
cwt tail vss 20f
cwd dtail vss 20f
cweni eni vss 10f
.ends driver
