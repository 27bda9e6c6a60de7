stage drain current against gate and drain voltage at the bias block's vcas
.include bench/supplies.spice

* bias block at the corner, enabled behind 100 ohm
ven en_s 0 {vdd}
ren en_s en 100
xbias en vdd 0 vgm vga vcas vbd bias

* both halves swept together, gates behind 50 ohm
vg g 0 0.6
rgp g gp 50
rgn g gn 50
vd d 0 {vpa}
xs gp gn d d vcas 0 stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vgm_op = v(vgm)
let vga_op = v(vga)
let vcas_op = v(vcas)
let vbd_op = v(vbd)
if vcas_op < 1 or vcas_op > 2 or vgm_op < 0.3 or vgm_op > 1
  echo "bias not at its quiescent point: vcas $&vcas_op V, vgm $&vgm_op V"
  quit 1
end
echo "vgm_v = $&vgm_op"
echo "vga_v = $&vga_op"
echo "vcas_v = $&vcas_op"
echo "vbd_v = $&vbd_op"

* drain current a side, one gate voltage a block
dc vd 0 5.4 0.1 vg 0.3 1.8 0.1
let id_side = -i(vd) / 2
let vds = v(d)
let vgs = v(gp)
wrdata stage_iv.txt vgs vds id_side
.endc
.end
