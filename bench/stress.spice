device stress at saturation
.param pav_dbm=-12
.param amp={sqrt(8*50*1e-3*10**(pav_dbm/10))}

* 50 ohm differential source, two 25 ohm legs in antiphase
vsp sp 0 dc 0 sin(0 {amp/2} 900meg)
vsn sn 0 dc 0 sin(0 {-amp/2} 900meg)
rsp sp rfip 25
rsn sn rfin 25

* supplies through package resistance
vpa vpa_s 0 {vpa}
rpa vpa_s vpa 0.1
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.1
ven en_s 0 {vdd}
ren en_s en 100
rl rfout 0 50

.include bench/harness.spice
xamp rfip rfin rfout vpa vdd 0 en en en vgm vga vga vcas vbd harness

.save rfout xamp.gmp xamp.gmn xamp.gap xamp.gan xamp.mp xamp.mn xamp.ap xamp.an vcas
+ xamp.xmain.sp xamp.xmain.sn xamp.xaux.sp xamp.xaux.sn
+ xamp.xdrvm.dp xamp.xdrvm.dn xamp.xdrva.dp xamp.xdrva.dn xamp.ip xamp.in xamp.qp xamp.qn
+ xamp.xdrvm.tail xamp.xdrva.tail

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* small-signal gain, then a drive past 3 dB compression
tran 10p 50n 28n 10p
meas tran vo_small pp v(rfout) from=30n to=50n
alterparam pav_dbm=16
reset
tran 10p 50n 28n 10p
meas tran vo_large pp v(rfout) from=30n to=50n
let compression = 28 - 20 * log10(vo_large / tran1.vo_small)
echo "stress_compression_db = $&compression"

if compression >= 3
  linearize v(rfout) v(xamp.gmp) v(xamp.gmn) v(xamp.gap) v(xamp.gan) v(xamp.mp) v(xamp.mn) v(xamp.ap) v(xamp.an) v(vcas) v(xamp.xmain.sp) v(xamp.xmain.sn) v(xamp.xaux.sp) v(xamp.xaux.sn) v(xamp.xdrvm.dn) v(xamp.xdrva.dn) v(xamp.ip) v(xamp.qp) v(xamp.xdrvm.tail) v(xamp.xdrva.tail)
  let core_main_p.d = v(xamp.xmain.sp)
  let core_main_p.g = v(xamp.gmp)
  let core_main_p.s = 0 * v(rfout)
  let core_main_p.b = 0 * v(rfout)
  let core_main_n.d = v(xamp.xmain.sn)
  let core_main_n.g = v(xamp.gmn)
  let core_main_n.s = 0 * v(rfout)
  let core_main_n.b = 0 * v(rfout)
  let core_aux_p.d = v(xamp.xaux.sp)
  let core_aux_p.g = v(xamp.gap)
  let core_aux_p.s = 0 * v(rfout)
  let core_aux_p.b = 0 * v(rfout)
  let core_aux_n.d = v(xamp.xaux.sn)
  let core_aux_n.g = v(xamp.gan)
  let core_aux_n.s = 0 * v(rfout)
  let core_aux_n.b = 0 * v(rfout)
  let casc_main_p.d = v(xamp.mp)
  let casc_main_p.g = v(vcas)
  let casc_main_p.s = v(xamp.xmain.sp)
  let casc_main_p.b = 0 * v(rfout)
  let casc_main_n.d = v(xamp.mn)
  let casc_main_n.g = v(vcas)
  let casc_main_n.s = v(xamp.xmain.sn)
  let casc_main_n.b = 0 * v(rfout)
  let casc_aux_p.d = v(xamp.ap)
  let casc_aux_p.g = v(vcas)
  let casc_aux_p.s = v(xamp.xaux.sp)
  let casc_aux_p.b = 0 * v(rfout)
  let casc_aux_n.d = v(xamp.an)
  let casc_aux_n.g = v(vcas)
  let casc_aux_n.s = v(xamp.xaux.sn)
  let casc_aux_n.b = 0 * v(rfout)
  let core_drvm_p.d = v(xamp.xdrvm.dn)
  let core_drvm_p.g = v(xamp.ip)
  let core_drvm_p.s = v(xamp.xdrvm.tail)
  let core_drvm_p.b = 0 * v(rfout)
  let core_drva_p.d = v(xamp.xdrva.dn)
  let core_drva_p.g = v(xamp.qp)
  let core_drva_p.s = v(xamp.xdrva.tail)
  let core_drva_p.b = 0 * v(rfout)
  wrdata stress.txt core_main_p.d core_main_p.g core_main_p.s core_main_p.b core_main_n.d core_main_n.g core_main_n.s core_main_n.b core_aux_p.d core_aux_p.g core_aux_p.s core_aux_p.b core_aux_n.d core_aux_n.g core_aux_n.s core_aux_n.b casc_main_p.d casc_main_p.g casc_main_p.s casc_main_p.b casc_main_n.d casc_main_n.g casc_main_n.s casc_main_n.b casc_aux_p.d casc_aux_p.g casc_aux_p.s casc_aux_p.b casc_aux_n.d casc_aux_n.g casc_aux_n.s casc_aux_n.b core_drvm_p.d core_drvm_p.g core_drvm_p.s core_drvm_p.b core_drva_p.d core_drva_p.g core_drva_p.s core_drva_p.b
else
  echo "stress: the drive did not reach 3 dB compression, no stress figures"
end
.endc
.end
