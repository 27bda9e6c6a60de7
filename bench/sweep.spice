input-power sweep of the doherty amplifier, one settled transient a level
.include circuit/angdor.spice
.include bench/supplies.spice
.include bench/source.spice
.param pav_dbm=0 tone_delay=0 ref=0 tsettle=150n tcheck=100n
.csparam vpa_supply={vpa}
.csparam tsettle_s={tsettle}
.csparam tcheck_s={tcheck}
.csparam tkeep={tsettle - 11n}
.csparam mismatch={MC_MM_SWITCH}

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

* Gain is flat below -32 dBm, and back-off and compression fall between -8 and 12 dBm at
* every corner, vpa 1.6 to 2.5 V. The dut steps 1 dB from -12 to 2 dBm, where the gain
* expands and the phase turns, so that the AM-PM window's low end falls between close
* levels. The largest change over the settling window falls at 2 dBm and above, so the
* dut's windows sit there and the reference, which changes less, has none.
if mismatch > 0
  * A mismatch sample reads only de_backoff_pct and gain_backoff_db. It runs no reference,
  * and its dut levels are the two lowest, for the flat gain and its step, and -8 dBm up
  * until the gain has fallen past 3 dB. Each is read after 150 ns without a window, as
  * the nominal run reads its levels below 2 dBm, and the nominal run at the same corner
  * checks the levels from 2 dBm up, where the change is largest.
  compose dut_levels values (-38) (-32) (-8) (-4) (-2) 0 2 4 6 8 10 12 14 16 18 20
  compose dut_checks values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
  let dut_drop = 3.1
  let ref_count = 0
else
  compose dut_levels values (-38) (-32) (-26) (-20) (-14) (-12) (-11) (-10) (-9) (-8) (-7) (-6) (-5) (-4) (-3) (-2) (-1) 0 1 2 4 6 8 10 12 14 16 18 20
  compose dut_checks values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1
  let dut_drop = 1000
  let ref_count = 1
end

* The reference runs at -32 dBm for its flat gain, then from -10 dBm, below its gain peak at
* each corner's own vpa, in 1 dB steps until its gain has fallen past 1 dB, which brackets
* both its 1 dB compression point and any back-off power below it. Each stop is judged on
* nine whole cycles of the output, and the 0.1 dB beyond each limit covers that estimate.
compose ref_levels values (-32) (-10) (-9) (-8) (-7) (-6) (-5) (-4) (-3) (-2) (-1) 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
let ref_drop = 1.1
let ref_count = ref_count * length(ref_levels)

let index = 0
let step = 0
let stage = 0
let level_gain = 0
let first_gain = 0
while stage < 2
  let count = ref_count
  if stage = 0
    let count = length(dut_levels)
  end
  if step >= count
    let stage = stage + 1
    let step = 0
  else
    if stage = 0
      let level = dut_levels[step]
      let check = dut_checks[step]
      let drop = dut_drop
      let isref = 0
      set kind = dut
    else
      let level = ref_levels[step]
      let check = 0
      let drop = ref_drop
      let isref = 1
      set kind = ref
    end
    alterparam ref = $&isref
    alterparam pav_dbm = $&level
    reset
    let stop = tsettle_s + check * tcheck_s
    let check_ns = check * tcheck_s * 1e9
    tran 20p $&stop $&tkeep 20p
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

    * gain over the last nine cycles (500 steps of 20 ps), against the first level of the set
    let last = length(time) - 1
    let span = time[last - 499, last]
    let wave = vout[last - 499, last]
    let wt = 2 * pi * 900e6 * span
    let amplitude = 2 * sqrt(mean(wave * cos(wt))^2 + mean(wave * sin(wt))^2)
    let const.level_gain = 10 * log10(amplitude^2 / 100 / 1e-3) - level
    setplot const
    if step = 0
      let first_gain = level_gain
    end
    let index = index + 1
    let step = step + 1
    if step > 1 and level_gain <= first_gain - drop
      let stage = stage + 1
      let step = 0
    end
  end
end
.endc
.end
