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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* every nfet_01v8 and nfet_g5v0d10v5 of the macro, read against its own source so that
* the stage's wiring resistance stays outside the reading in every view of the stage
set core = ( xmain.xcsp xmain.xcsn xaux.xcsp xaux.xcsn )
set core = ( $core xdrvm.xmp xdrvm.xmn xdrvm.xdp xdrvm.xdn xdrvm.xsw xdrvm.xsd xdrvm.xinn )
set core = ( $core xdrva.xmp xdrva.xmn xdrva.xdp xdrva.xdn xdrva.xsw xdrva.xsd xdrva.xinn )
set core = ( $core xbias.xinn xbias.xn1 xbias.xn2 xbias.xsdn xbias.xsin xbias.xsof xbias.xrep )
set core = ( $core xbias.xrpa xbias.xsna xbias.xbd xbias.xbsw xbias.xoffn xbias.xoffc )
set core = ( $core xbias.xoffm xbias.xoffa xbias.xoffb )
set casc = ( xmain.xcap xmain.xcan xaux.xcap xaux.xcan xbias.xrec xbias.xrca xbias.xcd )
set raw = ( )
foreach device $core
  set raw = ( $raw @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vbs] )
end
foreach device $casc
  set raw = ( $raw @m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vbs] )
end

* small-signal gain, then 2 dB steps up to the first drive at or past 3 dB compression,
* each settled; stepping stops there so the peaks are those at saturation, not beyond it.
* reset drops the save list, so it is given again before each run.
alterparam pav_dbm=-20
reset
save rfout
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
  save rfout $raw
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
  linearize rfout $raw
  set names = ( )
  foreach device $core
    let core_{$device}.d = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds]
    let core_{$device}.g = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vgs]
    let core_{$device}.s = 0 * @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds]
    let core_{$device}.b = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vbs]
    set names = ( $names core_{$device}.d core_{$device}.g core_{$device}.s core_{$device}.b )
  end
  foreach device $casc
    let casc_{$device}.d = @m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let casc_{$device}.g = @m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vgs]
    let casc_{$device}.s = 0 * @m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let casc_{$device}.b = @m.xdut.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vbs]
    set names = ( $names casc_{$device}.d casc_{$device}.g casc_{$device}.s casc_{$device}.b )
  end
  wrdata stress.txt $names
else
  echo "stress: the drive did not reach 3 dB compression, no stress figures"
end
.endc
.end
