bias check: outputs, supply current, source resistance, settling and power-down

.param acgm=0 acga=0 accas=0 acbd=0 enlow=0

* supplies and enable: high at 1 us, low again at 6 us
vsup vdd 0 {vdd}
vpm pam 0 {vpa}
vpx pax 0 {vpa}
ven endrive 0 pulse({enlow} {vdd} 1u 100p 100p 5u 20u)
ren endrive en 500
cen en 0 5f

xdut en vdd 0 vgm vga vcas vbd bias

* gate feeds and coupling capacitors of the drivers, into both stages
rgm1 vgm gm1 5k
cgm1 gm1 0 4p
rgm2 vgm gm2 5k
cgm2 gm2 0 4p
rga1 vga ga1 5k
cga1 ga1 0 4p
rga2 vga ga2 5k
cga2 ga2 0 4p
xmain gm1 gm2 pam pam vcas 0 stage
xaux ga1 ga2 pax pax vcas 0 stage
ccas vcas 0 2p

* splitter shunts and driver dummy gates on vbd
rbd vbd bd 4k
cbd bd 0 2p
cbdg vbd 0 1.5p

* small-signal test currents, one at a time
izgm 0 vgm dc 0 ac {acgm}
izga 0 vga dc 0 ac {acga}
izcas 0 vcas dc 0 ac {accas}
izbd 0 vbd dc 0 ac {acbd}

.control
set num_threads=1
save v(vdd) v(vgm) v(vga) v(vcas) v(vbd) v(gm1) v(ga1) i(vsup) i(vpm) v(en)
tran 1n 10u

* enabled values, 4 us after enable
meas tran vgm_v find v(vgm) at=5u
meas tran vga_v find v(vga) at=5u
meas tran vcas_v find v(vcas) at=5u
meas tran vbd_v find v(vbd) at=5u
meas tran isup avg i(vsup) from=4.5u to=5.5u
meas tran imain avg i(vpm) from=4.5u to=5.5u
let ibias_ua = -isup * 1e6
let iq_main_ma = -imain * 1e3
echo "vgm_v = $&vgm_v"
echo "vga_v = $&vga_v"
echo "vcas_v = $&vcas_v"
echo "vbd_v = $&vbd_v"
echo "ibias_ua = $&ibias_ua"
echo "iq_main_ma = $&iq_main_ma"

* settling at the stage gates: last time outside 2% of the value at 5 us
let ongate = (time gt 1u) & (time lt 5u)
let badgm = ongate & (abs(v(gm1) / vgm_v - 1) gt 0.02)
let badga = ongate & (abs(v(ga1) / vga_v - 1) gt 0.02)
let badbd = ongate & (abs(v(vbd) / vbd_v - 1) gt 0.02)
let badcas = ongate & (abs(v(vcas) / vcas_v - 1) gt 0.02)
let settle_gm_ns = (vecmax(time * badgm) - 1u) * 1e9
let settle_ga_ns = (vecmax(time * badga) - 1u) * 1e9
let settle_bd_ns = (vecmax(time * badbd) - 1u) * 1e9
let settle_cas_ns = (vecmax(time * badcas) - 1u) * 1e9
let settle_ns = settle_gm_ns
if settle_ga_ns > settle_ns
  let settle_ns = settle_ga_ns
end
echo "settle_gm_ns = $&settle_gm_ns"
echo "settle_ga_ns = $&settle_ga_ns"
echo "settle_bd_ns = $&settle_bd_ns"
echo "settle_cas_ns = $&settle_cas_ns"
echo "settle_ns = $&settle_ns"

* power-down: fall to 10% of the enabled value after en falls, then leakage
let offwin = time gt 6u
let highcas = offwin & (v(vcas) gt 0.1 * vcas_v)
let highgm = offwin & (v(vgm) gt 0.1 * vgm_v)
let highga = offwin & (v(vga) gt 0.1 * vga_v)
let highbd = offwin & (v(vbd) gt 0.1 * vbd_v)
let highgate = offwin & (v(gm1) gt 0.1 * vgm_v)
let fall_cas_ns = (vecmax(time * highcas) - 6u) * 1e9
let fall_gm_ns = (vecmax(time * highgm) - 6u) * 1e9
let fall_ga_ns = (vecmax(time * highga) - 6u) * 1e9
let fall_bd_ns = (vecmax(time * highbd) - 6u) * 1e9
let fall_gate_ns = (vecmax(time * highgate) - 6u) * 1e9
echo "fall_cas_ns = $&fall_cas_ns"
echo "fall_gm_ns = $&fall_gm_ns"
echo "fall_ga_ns = $&fall_ga_ns"
echo "fall_bd_ns = $&fall_bd_ns"
echo "fall_gate_ns = $&fall_gate_ns"
meas tran ioff avg i(vsup) from=9.5u to=10u
let ipd_ua = -ioff * 1e6
echo "ipd_ua = $&ipd_ua"

* source resistance at each output, enabled
let vddv = v(vdd)[0]
alterparam enlow = $&vddv
alterparam acgm = 1
reset
ac lin 1 1k 1k
let rgm = abs(v(vgm))
set rgm = "$&rgm"
alterparam acgm = 0
alterparam acga = 1
reset
ac lin 1 1k 1k
let rga = abs(v(vga))
set rga = "$&rga"
alterparam acga = 0
alterparam accas = 1
reset
ac lin 1 1k 1k
let rcas = abs(v(vcas))
set rcas = "$&rcas"
alterparam accas = 0
alterparam acbd = 1
reset
ac lin 1 1k 1k
let rbd = abs(v(vbd))
set rbd = "$&rbd"
echo "rout_gm_ohm = $rgm"
echo "rout_ga_ohm = $rga"
echo "rout_cas_ohm = $rcas"
echo "rout_bd_ohm = $rbd"
.endc
.end
