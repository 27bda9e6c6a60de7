input-power sweep of the doherty amplifier, one settled transient a level
.include circuit/angdor.spice
.include bench/supplies.spice
.include bench/source.spice
.param pav_dbm=0 tone_delay=0 ref=0 tsettle=150n tcheck=100n
.csparam vpa_supply={vpa}
.csparam tstop={tsettle + tcheck}
.csparam tkeep={tsettle - 6n}
.csparam check_ns={tcheck * 1e9}

* the aux-off reference grounds both auxiliary gates from the bench
rgap xdut.gap 0 {1e12 - ref * (1e12 - 1)}
rgan xdut.gan 0 {1e12 - ref * (1e12 - 1)}

* static enable behind 100 ohm
ven en_s 0 {vdd}
ren en_s en 100
rl rfout 0 50
xdut rfip rfin rfout vpa vdd 0 en en angdor

.save sp sn rfout i(vpa) xdut.gmp xdut.gmn xdut.gap xdut.gan xdut.mp xdut.mn xdut.ap xdut.an
+ xdut.vgm xdut.vga xdut.vcas
+ l.xdut.xcomb.l1sa#branch l.xdut.xcomb.l1sb#branch l.xdut.xcomb.l1p#branch
+ l.xdut.xcomb.l2pa#branch l.xdut.xcomb.l2pb#branch
+ @c.xdut.xcomb.xce1.c1[i] @c.xdut.xcomb.xce2.c1[i]
+ @m.xdut.xdrvm.xmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdrvm.xmn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdrva.xmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdrva.xmn.msky130_fd_pr__nfet_01v8[id]
+ xdut.xdrvm.dp xdut.xdrvm.dn xdut.xdrva.dp xdut.xdrva.dn

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
echo "# kind index pav_dbm vpa check_ns" > levels.txt

* gain is flat below -32 dBm; 2 dB steps where back-off and compression fall
compose levels values (-38) (-32) (-26) (-20) (-14) (-8) (-4) (-2) 0 2 4 6 8 10 12 14 16 18 20 (-4) 0 2 4 6 8 10 12 14
compose kinds values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1
let index = 0
while index < length(levels)
  let level = levels[index]
  let isref = kinds[index]
  if isref > 0
    set kind = ref
  else
    set kind = dut
  end
  alterparam ref = $&isref
  alterparam pav_dbm = $&level
  reset
  tran 20p $&tstop $&tkeep 20p
  let vin = v(sp) - v(sn)
  let vout = v(rfout)
  let ipa = -i(vpa)
  let vgm_d = v(xdut.gmp) - v(xdut.gmn)
  let vga_d = v(xdut.gap) - v(xdut.gan)
  let vdm_d = v(xdut.mp) - v(xdut.mn)
  let vda_d = v(xdut.ap) - v(xdut.an)
  let idm_d = (l.xdut.xcomb.l1sa#branch + l.xdut.xcomb.l1sb#branch) / 2 + @c.xdut.xcomb.xce1.c1[i]
  let ida_d = l.xdut.xcomb.l1p#branch + (l.xdut.xcomb.l2pa#branch + l.xdut.xcomb.l2pb#branch) / 2 + @c.xdut.xcomb.xce2.c1[i]
  let bias_vgm = v(xdut.vgm)
  let bias_vga = v(xdut.vga)
  let bias_vcas = v(xdut.vcas)
  let bias_gm = (v(xdut.gmp) + v(xdut.gmn)) / 2
  let bias_ga = (v(xdut.gap) + v(xdut.gan)) / 2
  let idrv_main_p = @m.xdut.xdrvm.xmp.msky130_fd_pr__nfet_01v8[id]
  let idrv_main_n = @m.xdut.xdrvm.xmn.msky130_fd_pr__nfet_01v8[id]
  let idrv_aux_p = @m.xdut.xdrva.xmp.msky130_fd_pr__nfet_01v8[id]
  let idrv_aux_n = @m.xdut.xdrva.xmn.msky130_fd_pr__nfet_01v8[id]
  let vdrv_main_dp = v(xdut.xdrvm.dp)
  let vdrv_main_dn = v(xdut.xdrvm.dn)
  let vdrv_aux_dp = v(xdut.xdrva.dp)
  let vdrv_aux_dn = v(xdut.xdrva.dn)
  linearize vin vout ipa vgm_d vga_d vdm_d vda_d idm_d ida_d bias_vgm bias_vga bias_vcas bias_gm bias_ga idrv_main_p idrv_main_n idrv_aux_p idrv_aux_n vdrv_main_dp vdrv_main_dn vdrv_aux_dp vdrv_aux_dn
  wrdata {$kind}_{$&index}.txt vin vout ipa vgm_d vga_d vdm_d vda_d idm_d ida_d bias_vgm bias_vga bias_vcas bias_gm bias_ga idrv_main_p idrv_main_n idrv_aux_p idrv_aux_n vdrv_main_dp vdrv_main_dn vdrv_aux_dp vdrv_aux_dn
  echo "$kind $&index $&level $&vpa_supply $&check_ns" >> levels.txt
  setplot const
  let index = index + 1
end
.endc
.end
