stage output capacitance at the quiescent point
vdp dp 0 dc {vpa} ac 0.5
vdn dn 0 dc {vpa} ac -0.5
vg g 0 0.72
vc c 0 1.5
xs g g dp dn c 0 stage

.control
set num_threads=1
ac lin 1 900meg 900meg
let cdev = -imag(i(vdp)) / (2 * pi * 900e6) * 1e12
echo "cdev_diff_pf = $&cdev"
.endc
.end
