* two-section polyphase quadrature splitter, ac-coupled, dc from vbd
.subckt splitter inp inn ip in qp qn vbd vss

* input coupling: 5 pF is 35 ohm at 900 MHz against the filter's 100 ohm
xcip inp ap sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 m=1
xcin inn an sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 m=1

* dc return to the driver bias, 4 kohm keeps it off the signal
xrbp ap vbd vss sky130_fd_pr__res_high_po w=0.69 l=7.38
xrbn an vbd vss sky130_fd_pr__res_high_po w=0.69 l=7.38

* first section: pole at 700 MHz, 100 ohm and 2.27 pF
xr1a ap s0 vss sky130_fd_pr__res_high_po w=8 l=1.17
xr1b ap s1 vss sky130_fd_pr__res_high_po w=8 l=1.17
xr1c an s2 vss sky130_fd_pr__res_high_po w=8 l=1.17
xr1d an s3 vss sky130_fd_pr__res_high_po w=8 l=1.17
xc1a an s0 sky130_fd_pr__cap_mim_m3_1 w=33.54 l=33.54 m=1
xc1b ap s1 sky130_fd_pr__cap_mim_m3_1 w=33.54 l=33.54 m=1
xc1c ap s2 sky130_fd_pr__cap_mim_m3_1 w=33.54 l=33.54 m=1
xc1d an s3 sky130_fd_pr__cap_mim_m3_1 w=33.54 l=33.54 m=1

* second section: pole near 1.15 GHz, 200 ohm so the first is lightly loaded. The lag
* capacitors are 0.35 pF and the lead ones 0.67 pF. The difference sets the auxiliary
* stage current 85 to 88 degrees behind the main one at psat over the corners.
* outputs: ip/in lead to the main driver, qp/qn lag to the auxiliary driver
xr2a s0 qp vss sky130_fd_pr__res_high_po w=4 l=1.19
xr2b s1 ip vss sky130_fd_pr__res_high_po w=4 l=1.19
xr2c s2 qn vss sky130_fd_pr__res_high_po w=4 l=1.19
xr2d s3 in vss sky130_fd_pr__res_high_po w=4 l=1.19
xc2a s3 qp sky130_fd_pr__cap_mim_m3_1 w=13.0 l=13.0 m=1
xc2b s0 ip sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0 m=1
xc2c s1 qn sky130_fd_pr__cap_mim_m3_1 w=13.0 l=13.0 m=1
xc2d s2 in sky130_fd_pr__cap_mim_m3_1 w=18.0 l=18.0 m=1

* estimated wire loads
cwap ap vss 20f
cwan an vss 20f
cws0 s0 vss 15f
cws1 s1 vss 15f
cws2 s2 vss 15f
cws3 s3 vss 15f
cwqp qp vss 25f
cwip ip vss 25f
cwqn qn vss 25f
cwin in vss 25f
.ends splitter
