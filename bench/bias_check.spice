bias check of the macro: outputs, stage currents, source resistance, settling and power-down
.include circuit/angdor.spice

.param acgm=0 acga=0 accas=0 acbd=0 enon=0

.include bench/supplies.spice

* enables high at 1 us, low again at 6 us
ven endrive 0 pulse({enon * vdd} {vdd} 1u 100p 100p 5u 20u)
rbe endrive bias_en 500
rde endrive drv_en 500

* rf inputs idle at the 50 ohm source
rsp rfip 0 25
rsn rfin 0 25
rl rfout 0 50

xdut rfip rfin rfout vpa vdd 0 bias_en drv_en angdor

* small-signal test currents, one at a time
izgm 0 xdut.vgm dc 0 ac {acgm}
izga 0 xdut.vga dc 0 ac {acga}
izcas 0 xdut.vcas dc 0 ac {accas}
izbd 0 xdut.vbd dc 0 ac {acbd}

.control
set num_threads=1
save xdut.vgm xdut.vga xdut.vcas xdut.vbd xdut.gmp xdut.gap
+ @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmain.xcap.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xmain.xcan.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xaux.xcap.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xaux.xcan.msky130_fd_pr__nfet_g5v0d10v5[id]
+ i(vdd) i(vpa)
tran 1n 10u

* enabled values, 4 us after enable
let iref = @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
let imain = @m.xdut.xmain.xcap.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xmain.xcan.msky130_fd_pr__nfet_g5v0d10v5[id]
let iaux = @m.xdut.xaux.xcap.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xaux.xcan.msky130_fd_pr__nfet_g5v0d10v5[id]
meas tran vgm_v find v(xdut.vgm) at=5u
meas tran vga_v find v(xdut.vga) at=5u
meas tran vcas_v find v(xdut.vcas) at=5u
meas tran vbd_v find v(xdut.vbd) at=5u
meas tran iref_avg avg iref from=4.5u to=5.5u
meas tran imain_avg avg imain from=4.5u to=5.5u
meas tran iaux_avg avg iaux from=4.5u to=5.5u
let iref_ua = iref_avg * 1e6
let iq_main_ma = imain_avg * 1e3
let iq_aux_ma = iaux_avg * 1e3
let aux_offset_mv = (vgm_v - vga_v) * 1e3
echo "vgm_v = $&vgm_v"
echo "vga_v = $&vga_v"
echo "aux_offset_mv = $&aux_offset_mv"
echo "vcas_v = $&vcas_v"
echo "vbd_v = $&vbd_v"
echo "iref_ua = $&iref_ua"
echo "iq_main_ma = $&iq_main_ma"
echo "iq_aux_ma = $&iq_aux_ma"

* settling at the stage gates: last time outside 2% of the value at 5 us
let ongate = (time gt 1u) & (time lt 5u)
let badgm = ongate & (abs(v(xdut.gmp) / vgm_v - 1) gt 0.02)
let badga = ongate & (abs(v(xdut.gap) / vga_v - 1) gt 0.02)
let badbd = ongate & (abs(v(xdut.vbd) / vbd_v - 1) gt 0.02)
let badcas = ongate & (abs(v(xdut.vcas) / vcas_v - 1) gt 0.02)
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

* power-down: fall to 10% of the enabled value after en falls, then the macro's leakage
let offwin = time gt 6u
let highcas = offwin & (v(xdut.vcas) gt 0.1 * vcas_v)
let highgm = offwin & (v(xdut.vgm) gt 0.1 * vgm_v)
let highga = offwin & (v(xdut.vga) gt 0.1 * vga_v)
let highbd = offwin & (v(xdut.vbd) gt 0.1 * vbd_v)
let highgate = offwin & (v(xdut.gmp) gt 0.1 * vgm_v)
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
meas tran ioff avg i(vdd) from=9.5u to=10u
let ipd_ua = -ioff * 1e6
echo "ipd_ua = $&ipd_ua"

* source resistance at each output, enabled
alterparam enon = 1
alterparam acgm = 1
reset
ac lin 1 1k 1k
let rgm = abs(v(xdut.vgm))
set rgm = "$&rgm"
alterparam acgm = 0
alterparam acga = 1
reset
ac lin 1 1k 1k
let rga = abs(v(xdut.vga))
set rga = "$&rga"
alterparam acga = 0
alterparam accas = 1
reset
ac lin 1 1k 1k
let rcas = abs(v(xdut.vcas))
set rcas = "$&rcas"
alterparam accas = 0
alterparam acbd = 1
reset
ac lin 1 1k 1k
let rbd = abs(v(xdut.vbd))
set rbd = "$&rbd"
echo "rout_gm_ohm = $rgm"
echo "rout_ga_ohm = $rga"
echo "rout_cas_ohm = $rcas"
echo "rout_bd_ohm = $rbd"
.endc
.end
