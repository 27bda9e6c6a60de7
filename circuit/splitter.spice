* rc-cr quadrature splitter, ac-coupled, dc from vbd
.subckt splitter inp inn ip in qp qn vbd vss

* input coupling: 9.8 pF, 18 ohm at 900 MHz against the filter
xcip inp ap sky130_fd_pr__cap_mim_m3_1 w=70 l=70 m=1
xcin inn an sky130_fd_pr__cap_mim_m3_1 w=70 l=70 m=1

* dc return to the driver bias, 4 kohm keeps it off the signal
xrbp ap vbd vss sky130_fd_pr__res_high_po w=0.69 l=7.38
xrbn an vbd vss sky130_fd_pr__res_high_po w=0.69 l=7.38

* lag (rc) outputs to the main driver: 127 ohm into 0.95 pF and the driver gate.
* The higher impedance than 100 ohm and 1.40 pF gives 0.6 dB more gate drive at ss_hot.
xrgp ap ip vss sky130_fd_pr__res_high_po w=8 l=1.85
xrgn an in vss sky130_fd_pr__res_high_po w=8 l=1.85
xcgp ip vss sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6 m=1
xcgn in vss sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6 m=1

* lead (cr) outputs to the auxiliary driver, crossed so the auxiliary lags by 90 degrees.
* A slow corner raises rc and so the auxiliary drive, where its stage is weakest. The rc of
* 121 ps keeps the auxiliary's cost at back-off at ss_hot under the project's 2.6 points,
* and leaves it short of drive at ff, 105 C with low resistors and capacitors.
xcdp ap qn sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6 m=1
xcdn an qp sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6 m=1
xrdp qn vbd vss sky130_fd_pr__res_high_po w=8 l=1.85
xrdn qp vbd vss sky130_fd_pr__res_high_po w=8 l=1.85

* estimated wire loads
cwap ap vss 20f
cwan an vss 20f
cwqp qp vss 25f
cwip ip vss 25f
cwqn qn vss 25f
cwin in vss 25f
.ends splitter
