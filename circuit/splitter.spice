* rc-cr quadrature splitter, ac-coupled, dc from vbd
.subckt splitter inp inn ip in qp qn vbd vss

* input coupling: 9.8 pF, 18 ohm at 900 MHz against the filter
xcip inp ap sky130_fd_pr__cap_mim_m3_1 w=70 l=70 m=1
xcin inn an sky130_fd_pr__cap_mim_m3_1 w=70 l=70 m=1

* dc return to the driver bias, 4 kohm keeps it off the signal
xrbp ap vbd vss sky130_fd_pr__res_high_po w=0.69 l=7.38
xrbn an vbd vss sky130_fd_pr__res_high_po w=0.69 l=7.38

* lead (cr) outputs to the main driver, and lag (rc) outputs to the auxiliary. The
* auxiliary's drive over the main's falls as r times c rises, so it rises at low resistors
* and capacitors, where with equal drive it conducts at back-off on fast devices at 105 C,
* vdd 1.62 V and vpa 2.5 V. 150 ohm on the lead side and 141 ohm on the lag side, with
* 1.40 pF, give the auxiliary 0.87 of the main's drive at 900 MHz, lagging by 88 degrees
* rather than 90. In sweeps at ff_cold and ff_hot_vpa_high the lesser lag lowered AM-PM and
* the aux's cost and raised the back-off efficiency; each degree less lowers the load ratio
* at tt by about 0.01, which stays above 1.5 here.
xcdp ap ip sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 m=1
xcdn an in sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 m=1
xrdp ip vbd vss sky130_fd_pr__res_high_po w=8 l=2.40
xrdn in vbd vss sky130_fd_pr__res_high_po w=8 l=2.40
xrgp ap qp vss sky130_fd_pr__res_high_po w=8 l=2.19
xrgn an qn vss sky130_fd_pr__res_high_po w=8 l=2.19
xcgp qp vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 m=1
xcgn qn vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 m=1

* estimated wire loads
cwap ap vss 20f
cwan an vss 20f
cwqp qp vss 25f
cwip ip vss 25f
cwqn qn vss 25f
cwin in vss 25f
.ends splitter
