stage output and gate capacitance at the quiescent point
.param drive=0

* supplies and the real bias; the drains sit at vpa as on the centre taps
vdd vdd 0 {vdd}
xbias vdd vdd 0 vgm vga vcas vbd bias
vdp dp 0 dc {vpa} ac {0.5 * (1 - drive)}
vdn dn 0 dc {vpa} ac {-0.5 * (1 - drive)}
vdap dap 0 dc {vpa} ac {0.5 * (1 - drive)}
vdan dan 0 dc {vpa} ac {-0.5 * (1 - drive)}

* gates at their bias through the ac stimulus
vgp gp vgm dc 0 ac {0.5 * drive}
vgn gn vgm dc 0 ac {-0.5 * drive}
xmain gp gn dp dn vcas 0 stage
xaux vga vga dap dan vcas 0 stage

.control
set num_threads=1
op
let vcas_op = v(vcas)
let imain_op = -1000 * (i(vdp) + i(vdn))
if vcas_op < 1 or vcas_op > 2 or imain_op < 0.1
  echo "bias not at its quiescent point: vcas $&vcas_op V, main $&imain_op mA"
  quit 1
end

ac lin 1 900meg 900meg
let cdev = -imag(i(vdp)) / (2 * pi * 900e6) * 1e12
let cdev_aux = -imag(i(vdap)) / (2 * pi * 900e6) * 1e12
echo "cdev_diff_pf = $&cdev"
echo "cdev_aux_diff_pf = $&cdev_aux"

alterparam drive=1
reset
ac lin 1 900meg 900meg
let cgate = -imag(i(vgp)) / (2 * pi * 900e6) * 1e12
echo "cgate_diff_pf = $&cgate"
.endc
.end
