stage output and input capacitance at the quiescent point
vdp dp 0 dc {vpa} ac 0.5
vdn dn 0 dc {vpa} ac -0.5
vgp gp 0 dc 0.65 ac 0
vgn gn 0 dc 0.65 ac 0
vc c 0 1.5
xs gp gn dp dn c 0 stage

.control
set num_threads=1
ac lin 1 900meg 900meg
let cdev = -imag(i(vdp)) / (2 * pi * 900e6) * 1e12
echo "cdev_diff_pf = $&cdev"

alter vdp ac=0
alter vdn ac=0
alter vgp ac=0.5
alter vgn ac=-0.5
ac lin 1 900meg 900meg
let cgate = -imag(i(vgp)) / (2 * pi * 900e6) * 1e12
echo "cgate_diff_pf = $&cgate"
.endc
.end
