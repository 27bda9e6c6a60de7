input-power sweep of the doherty amplifier, one transient a level
.param pav_dbm=0 ref=0
.csparam vpa_supply={vpa}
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

* the blocks, opened up; the reference run steers the auxiliary driver off
* and grounds its gate bias
.include bench/harness.spice
xamp rfip rfin rfout vpa vdd 0 en en en_aux vgm vga vgaux vcas vbd harness
raux vga vgaux {1 + ref * 1e9}
rauxoff vgaux 0 {1e9 - ref * (1e9 - 1)}
renaux en en_aux {1 + ref * 1e9}
renaxoff en_aux 0 {1e9 - ref * (1e9 - 1)}

.save sp sn rfout xamp.gmp xamp.gmn xamp.gap xamp.gan xamp.mp xamp.mn xamp.ap xamp.an
+ v.xamp.vimp#branch v.xamp.vimn#branch v.xamp.viap#branch v.xamp.vian#branch
+ @m.xamp.xdrvm.xmp.msky130_fd_pr__nfet_01v8[id] @m.xamp.xdrva.xmp.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
echo "# kind index pav_dbm vpa" > levels.txt
compose levels values (-12) (-8) (-4) (-2) 0 2 4 6 8 10 12 14 16 18 20 (-4) 0 2 4 6 8 10
compose kinds values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1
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
  tran 10p 50n 28n 10p
  let vin = v(sp) - v(sn)
  let vout = v(rfout)
  let ipa_main = i(v.xamp.vimp) + i(v.xamp.vimn)
  let ipa_aux = i(v.xamp.viap) + i(v.xamp.vian)
  let vgm_d = v(xamp.gmp) - v(xamp.gmn)
  let vga_d = v(xamp.gap) - v(xamp.gan)
  let vdm_d = v(xamp.mp) - v(xamp.mn)
  let vda_d = v(xamp.ap) - v(xamp.an)
  let idm_d = (i(v.xamp.vimn) - i(v.xamp.vimp)) / 2
  let ida_d = (i(v.xamp.vian) - i(v.xamp.viap)) / 2
  let idrv_main = @m.xamp.xdrvm.xmp.msky130_fd_pr__nfet_01v8[id]
  let idrv_aux = @m.xamp.xdrva.xmp.msky130_fd_pr__nfet_01v8[id]
  linearize vin vout ipa_main ipa_aux vgm_d vga_d vdm_d vda_d idm_d ida_d idrv_main idrv_aux
  wrdata {$kind}_{$&index}.txt vin vout ipa_main ipa_aux vgm_d vga_d vdm_d vda_d idm_d ida_d idrv_main idrv_aux
  echo "$kind $&index $&level $&vpa_supply" >> levels.txt
  setplot const
  let index = index + 1
end
.endc
.end
