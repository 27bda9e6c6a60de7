driver static transfer, differential, each branch loaded by its stage
.include bench/supplies.spice

* bias block at the corner, enabled behind 100 ohm
ven en_s 0 {vdd}
ren en_s en 100
xbias en vdd 0 vgm vga vcas vbd bias

* differential input about vbd, 25 ohm a leg
.param vcm=0.6
vcm cm 0 {vcm}
vdp ip_s cm 0
edn in_s cm ip_s cm -1
rip ip_s ip 25
rin in_s in 25

xdrvm ip in gmp gmn vbd vgm en vdd 0 driver loads=5
xdrva ip in gap gan vbd vga en vdd 0 driver loads=4
xmain gmp gmn vpa vpa vcas 0 stage
xaux gap gan vpa vpa vcas 0 stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* centre the sweep on the driver bias
op
let vbd_op = v(vbd)
alterparam vcm = $&vbd_op
reset
dc vdp -0.8 0.8 0.01
let vin = v(ip) - v(in)
let main = v(xdrvm.dp) - v(xdrvm.dn)
let aux = v(xdrva.dp) - v(xdrva.dn)
wrdata driver_dc.txt vin main aux
.endc
.end
