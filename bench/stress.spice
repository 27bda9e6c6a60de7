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

* terminal voltages of each device against its own source, so the stage's wiring
* resistance stays outside the reading in every view of the stage
.save rfout
+ @m.xdut.xmain.xcsp.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xmain.xcsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmain.xcsp.msky130_fd_pr__nfet_01v8[vbs]
+ @m.xdut.xmain.xcsn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xmain.xcsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmain.xcsn.msky130_fd_pr__nfet_01v8[vbs]
+ @m.xdut.xaux.xcsp.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xaux.xcsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xaux.xcsp.msky130_fd_pr__nfet_01v8[vbs]
+ @m.xdut.xaux.xcsn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xaux.xcsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xaux.xcsn.msky130_fd_pr__nfet_01v8[vbs]
+ @m.xdut.xmain.xcap.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.xdut.xmain.xcap.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xmain.xcap.msky130_fd_pr__nfet_g5v0d10v5[vbs]
+ @m.xdut.xmain.xcan.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.xdut.xmain.xcan.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xmain.xcan.msky130_fd_pr__nfet_g5v0d10v5[vbs]
+ @m.xdut.xaux.xcap.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.xdut.xaux.xcap.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xaux.xcap.msky130_fd_pr__nfet_g5v0d10v5[vbs]
+ @m.xdut.xaux.xcan.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.xdut.xaux.xcan.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xaux.xcan.msky130_fd_pr__nfet_g5v0d10v5[vbs]
+ @m.xdut.xdrvm.xmp.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xdrvm.xmp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdrvm.xmp.msky130_fd_pr__nfet_01v8[vbs]
+ @m.xdut.xdrvm.xmn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xdrvm.xmn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdrvm.xmn.msky130_fd_pr__nfet_01v8[vbs]
+ @m.xdut.xdrva.xmp.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xdrva.xmp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdrva.xmp.msky130_fd_pr__nfet_01v8[vbs]
+ @m.xdut.xdrva.xmn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xdrva.xmn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdrva.xmn.msky130_fd_pr__nfet_01v8[vbs]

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
  linearize @m.xdut.xmain.xcsp.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xmain.xcsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmain.xcsp.msky130_fd_pr__nfet_01v8[vbs] @m.xdut.xmain.xcsn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xmain.xcsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmain.xcsn.msky130_fd_pr__nfet_01v8[vbs] @m.xdut.xaux.xcsp.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xaux.xcsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xaux.xcsp.msky130_fd_pr__nfet_01v8[vbs] @m.xdut.xaux.xcsn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xaux.xcsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xaux.xcsn.msky130_fd_pr__nfet_01v8[vbs] @m.xdut.xmain.xcap.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.xdut.xmain.xcap.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xmain.xcap.msky130_fd_pr__nfet_g5v0d10v5[vbs] @m.xdut.xmain.xcan.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.xdut.xmain.xcan.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xmain.xcan.msky130_fd_pr__nfet_g5v0d10v5[vbs] @m.xdut.xaux.xcap.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.xdut.xaux.xcap.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xaux.xcap.msky130_fd_pr__nfet_g5v0d10v5[vbs] @m.xdut.xaux.xcan.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.xdut.xaux.xcan.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xaux.xcan.msky130_fd_pr__nfet_g5v0d10v5[vbs] @m.xdut.xdrvm.xmp.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xdrvm.xmp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdrvm.xmp.msky130_fd_pr__nfet_01v8[vbs] @m.xdut.xdrvm.xmn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xdrvm.xmn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdrvm.xmn.msky130_fd_pr__nfet_01v8[vbs] @m.xdut.xdrva.xmp.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xdrva.xmp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdrva.xmp.msky130_fd_pr__nfet_01v8[vbs] @m.xdut.xdrva.xmn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xdrva.xmn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdrva.xmn.msky130_fd_pr__nfet_01v8[vbs]
  let core_main_p.d = @m.xdut.xmain.xcsp.msky130_fd_pr__nfet_01v8[vds]
  let core_main_p.g = @m.xdut.xmain.xcsp.msky130_fd_pr__nfet_01v8[vgs]
  let core_main_p.s = 0 * @m.xdut.xmain.xcsp.msky130_fd_pr__nfet_01v8[vds]
  let core_main_p.b = @m.xdut.xmain.xcsp.msky130_fd_pr__nfet_01v8[vbs]
  let core_main_n.d = @m.xdut.xmain.xcsn.msky130_fd_pr__nfet_01v8[vds]
  let core_main_n.g = @m.xdut.xmain.xcsn.msky130_fd_pr__nfet_01v8[vgs]
  let core_main_n.s = 0 * @m.xdut.xmain.xcsn.msky130_fd_pr__nfet_01v8[vds]
  let core_main_n.b = @m.xdut.xmain.xcsn.msky130_fd_pr__nfet_01v8[vbs]
  let core_aux_p.d = @m.xdut.xaux.xcsp.msky130_fd_pr__nfet_01v8[vds]
  let core_aux_p.g = @m.xdut.xaux.xcsp.msky130_fd_pr__nfet_01v8[vgs]
  let core_aux_p.s = 0 * @m.xdut.xaux.xcsp.msky130_fd_pr__nfet_01v8[vds]
  let core_aux_p.b = @m.xdut.xaux.xcsp.msky130_fd_pr__nfet_01v8[vbs]
  let core_aux_n.d = @m.xdut.xaux.xcsn.msky130_fd_pr__nfet_01v8[vds]
  let core_aux_n.g = @m.xdut.xaux.xcsn.msky130_fd_pr__nfet_01v8[vgs]
  let core_aux_n.s = 0 * @m.xdut.xaux.xcsn.msky130_fd_pr__nfet_01v8[vds]
  let core_aux_n.b = @m.xdut.xaux.xcsn.msky130_fd_pr__nfet_01v8[vbs]
  let casc_main_p.d = @m.xdut.xmain.xcap.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let casc_main_p.g = @m.xdut.xmain.xcap.msky130_fd_pr__nfet_g5v0d10v5[vgs]
  let casc_main_p.s = 0 * @m.xdut.xmain.xcap.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let casc_main_p.b = @m.xdut.xmain.xcap.msky130_fd_pr__nfet_g5v0d10v5[vbs]
  let casc_main_n.d = @m.xdut.xmain.xcan.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let casc_main_n.g = @m.xdut.xmain.xcan.msky130_fd_pr__nfet_g5v0d10v5[vgs]
  let casc_main_n.s = 0 * @m.xdut.xmain.xcan.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let casc_main_n.b = @m.xdut.xmain.xcan.msky130_fd_pr__nfet_g5v0d10v5[vbs]
  let casc_aux_p.d = @m.xdut.xaux.xcap.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let casc_aux_p.g = @m.xdut.xaux.xcap.msky130_fd_pr__nfet_g5v0d10v5[vgs]
  let casc_aux_p.s = 0 * @m.xdut.xaux.xcap.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let casc_aux_p.b = @m.xdut.xaux.xcap.msky130_fd_pr__nfet_g5v0d10v5[vbs]
  let casc_aux_n.d = @m.xdut.xaux.xcan.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let casc_aux_n.g = @m.xdut.xaux.xcan.msky130_fd_pr__nfet_g5v0d10v5[vgs]
  let casc_aux_n.s = 0 * @m.xdut.xaux.xcan.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let casc_aux_n.b = @m.xdut.xaux.xcan.msky130_fd_pr__nfet_g5v0d10v5[vbs]
  let core_drvm_p.d = @m.xdut.xdrvm.xmp.msky130_fd_pr__nfet_01v8[vds]
  let core_drvm_p.g = @m.xdut.xdrvm.xmp.msky130_fd_pr__nfet_01v8[vgs]
  let core_drvm_p.s = 0 * @m.xdut.xdrvm.xmp.msky130_fd_pr__nfet_01v8[vds]
  let core_drvm_p.b = @m.xdut.xdrvm.xmp.msky130_fd_pr__nfet_01v8[vbs]
  let core_drvm_n.d = @m.xdut.xdrvm.xmn.msky130_fd_pr__nfet_01v8[vds]
  let core_drvm_n.g = @m.xdut.xdrvm.xmn.msky130_fd_pr__nfet_01v8[vgs]
  let core_drvm_n.s = 0 * @m.xdut.xdrvm.xmn.msky130_fd_pr__nfet_01v8[vds]
  let core_drvm_n.b = @m.xdut.xdrvm.xmn.msky130_fd_pr__nfet_01v8[vbs]
  let core_drva_p.d = @m.xdut.xdrva.xmp.msky130_fd_pr__nfet_01v8[vds]
  let core_drva_p.g = @m.xdut.xdrva.xmp.msky130_fd_pr__nfet_01v8[vgs]
  let core_drva_p.s = 0 * @m.xdut.xdrva.xmp.msky130_fd_pr__nfet_01v8[vds]
  let core_drva_p.b = @m.xdut.xdrva.xmp.msky130_fd_pr__nfet_01v8[vbs]
  let core_drva_n.d = @m.xdut.xdrva.xmn.msky130_fd_pr__nfet_01v8[vds]
  let core_drva_n.g = @m.xdut.xdrva.xmn.msky130_fd_pr__nfet_01v8[vgs]
  let core_drva_n.s = 0 * @m.xdut.xdrva.xmn.msky130_fd_pr__nfet_01v8[vds]
  let core_drva_n.b = @m.xdut.xdrva.xmn.msky130_fd_pr__nfet_01v8[vbs]
  wrdata stress.txt core_main_p.d core_main_p.g core_main_p.s core_main_p.b core_main_n.d core_main_n.g core_main_n.s core_main_n.b core_aux_p.d core_aux_p.g core_aux_p.s core_aux_p.b core_aux_n.d core_aux_n.g core_aux_n.s core_aux_n.b casc_main_p.d casc_main_p.g casc_main_p.s casc_main_p.b casc_main_n.d casc_main_n.g casc_main_n.s casc_main_n.b casc_aux_p.d casc_aux_p.g casc_aux_p.s casc_aux_p.b casc_aux_n.d casc_aux_n.g casc_aux_n.s casc_aux_n.b core_drvm_p.d core_drvm_p.g core_drvm_p.s core_drvm_p.b core_drvm_n.d core_drvm_n.g core_drvm_n.s core_drvm_n.b core_drva_p.d core_drva_p.g core_drva_p.s core_drva_p.b core_drva_n.d core_drva_n.g core_drva_n.s core_drva_n.b
else
  echo "stress: the drive did not reach 3 dB compression, no stress figures"
end
.endc
.end
