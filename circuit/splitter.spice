* rc-cr quadrature splitter, ac-coupled, dc from vbd
.subckt splitter inp inn ip in qp qn vbd vss

* input coupling: 9.8 pF, 18 ohm at 900 MHz against the filter
xcip inp ap sky130_fd_pr__cap_mim_m3_1 w=70 l=70 m=1
xcin inn an sky130_fd_pr__cap_mim_m3_1 w=70 l=70 m=1

* dc return to the driver bias, 4 kohm keeps it off the signal
xrbp ap vbd vss sky130_fd_pr__res_high_po w=0.69 l=7.38
xrbn an vbd vss sky130_fd_pr__res_high_po w=0.69 l=7.38

* lead (cr) outputs to the main driver, and lag (rc) outputs to the auxiliary, which so
* lags by 90 degrees. The auxiliary's drive over the main's is 1/(2 pi f r c), so it rises
* at low resistors and capacitors. 152 ohm and 1.40 pF put the pole near 750 MHz and give
* the auxiliary 0.83 of the main's drive at 900 MHz. With equal drive the auxiliary
* conducts at back-off on fast devices at 105 C and vdd 1.62 V, most at vpa 2.5 V.
xcdp ap ip sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 m=1
xcdn an in sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 m=1
xrdp ip vbd vss sky130_fd_pr__res_high_po w=8 l=2.45
xrdn in vbd vss sky130_fd_pr__res_high_po w=8 l=2.45
xrgp ap qp vss sky130_fd_pr__res_high_po w=8 l=2.45
xrgn an qn vss sky130_fd_pr__res_high_po w=8 l=2.45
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
