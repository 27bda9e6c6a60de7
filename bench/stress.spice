device stress at saturation
.include circuit/angdor.spice
.include bench/supplies.spice
.include bench/source.spice
.param pav_dbm=0 tone_delay=0 tsettle=150n tcheck=100n
.csparam tstop={tsettle + tcheck}
.csparam tkeep={tsettle - 6n}
.csparam tlate={tsettle + tcheck - 5.556n}
.csparam tearly={tsettle - 5.556n}
.csparam tmid={tsettle}

* static enable behind 100 ohm
ven en_s 0 {vdd}
ren en_s en 100
rl rfout 0 50
xdut rfip rfin rfout vpa vdd 0 en en angdor

.save rfout xdut.gmp xdut.gmn xdut.gap xdut.gan xdut.mp xdut.mn xdut.ap xdut.an xdut.vcas
+ xdut.xmain.sp xdut.xmain.sn xdut.xaux.sp xdut.xaux.sn
+ xdut.xdrvm.dn xdut.xdrva.dn xdut.ip xdut.qp xdut.xdrvm.tail xdut.xdrva.tail

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* small-signal gain, then 2 dB steps up to the first drive at or past 3 dB compression,
* each settled; stepping stops there so the peaks are those at saturation, not beyond it
alterparam pav_dbm=-20
reset
tran 20p $&tstop $&tkeep 20p
meas tran vo_small pp v(rfout) from=$&tlate to=$&tstop
setplot const
let compression = 0
let settle = 0
let drive = 2
while compression < 3
  let drive = drive + 2
  if drive > 20
    break
  end
  alterparam pav_dbm = $&drive
  reset
  tran 20p $&tstop $&tkeep 20p
  set lastplot = $curplot
  meas tran vo_large pp v(rfout) from=$&tlate to=$&tstop
  meas tran vo_early pp v(rfout) from=$&tearly to=$&tmid
  let const.compression = const.drive + 20 - 20 * log10(vo_large / tran1.vo_small)
  let const.settle = abs(20 * log10(vo_large / vo_early))
  setplot const
end
echo "stress_drive_dbm = $&drive"
echo "stress_compression_db = $&compression"
echo "stress_settle_db = $&settle"
setplot $lastplot

if const.compression >= 3
  linearize v(rfout) v(xdut.gmp) v(xdut.gmn) v(xdut.gap) v(xdut.gan) v(xdut.mp) v(xdut.mn) v(xdut.ap) v(xdut.an) v(xdut.vcas) v(xdut.xmain.sp) v(xdut.xmain.sn) v(xdut.xaux.sp) v(xdut.xaux.sn) v(xdut.xdrvm.dn) v(xdut.xdrva.dn) v(xdut.ip) v(xdut.qp) v(xdut.xdrvm.tail) v(xdut.xdrva.tail)
  let core_main_p.d = v(xdut.xmain.sp)
  let core_main_p.g = v(xdut.gmp)
  let core_main_p.s = 0 * v(rfout)
  let core_main_p.b = 0 * v(rfout)
  let core_main_n.d = v(xdut.xmain.sn)
  let core_main_n.g = v(xdut.gmn)
  let core_main_n.s = 0 * v(rfout)
  let core_main_n.b = 0 * v(rfout)
  let core_aux_p.d = v(xdut.xaux.sp)
  let core_aux_p.g = v(xdut.gap)
  let core_aux_p.s = 0 * v(rfout)
  let core_aux_p.b = 0 * v(rfout)
  let core_aux_n.d = v(xdut.xaux.sn)
  let core_aux_n.g = v(xdut.gan)
  let core_aux_n.s = 0 * v(rfout)
  let core_aux_n.b = 0 * v(rfout)
  let casc_main_p.d = v(xdut.mp)
  let casc_main_p.g = v(xdut.vcas)
  let casc_main_p.s = v(xdut.xmain.sp)
  let casc_main_p.b = 0 * v(rfout)
  let casc_main_n.d = v(xdut.mn)
  let casc_main_n.g = v(xdut.vcas)
  let casc_main_n.s = v(xdut.xmain.sn)
  let casc_main_n.b = 0 * v(rfout)
  let casc_aux_p.d = v(xdut.ap)
  let casc_aux_p.g = v(xdut.vcas)
  let casc_aux_p.s = v(xdut.xaux.sp)
  let casc_aux_p.b = 0 * v(rfout)
  let casc_aux_n.d = v(xdut.an)
  let casc_aux_n.g = v(xdut.vcas)
  let casc_aux_n.s = v(xdut.xaux.sn)
  let casc_aux_n.b = 0 * v(rfout)
  let core_drvm_p.d = v(xdut.xdrvm.dn)
  let core_drvm_p.g = v(xdut.ip)
  let core_drvm_p.s = v(xdut.xdrvm.tail)
  let core_drvm_p.b = 0 * v(rfout)
  let core_drva_p.d = v(xdut.xdrva.dn)
  let core_drva_p.g = v(xdut.qp)
  let core_drva_p.s = v(xdut.xdrva.tail)
  let core_drva_p.b = 0 * v(rfout)
  wrdata stress.txt core_main_p.d core_main_p.g core_main_p.s core_main_p.b core_main_n.d core_main_n.g core_main_n.s core_main_n.b core_aux_p.d core_aux_p.g core_aux_p.s core_aux_p.b core_aux_n.d core_aux_n.g core_aux_n.s core_aux_n.b casc_main_p.d casc_main_p.g casc_main_p.s casc_main_p.b casc_main_n.d casc_main_n.g casc_main_n.s casc_main_n.b casc_aux_p.d casc_aux_p.g casc_aux_p.s casc_aux_p.b casc_aux_n.d casc_aux_n.g casc_aux_n.s casc_aux_n.b core_drvm_p.d core_drvm_p.g core_drvm_p.s core_drvm_p.b core_drva_p.d core_drva_p.g core_drva_p.s core_drva_p.b
else
  echo "stress: the drive did not reach 3 dB compression, no stress figures"
end
.endc
.end
