combiner loads and passive efficiency, both stages at their quiescent point
.param aux_ratio=0

* supplies and the real bias
vpa vpa 0 {vpa}
vdd vdd 0 {vdd}
xbias vdd vdd 0 vgm vga vcas vbd bias

* stages: main class ab, aux class c, gates held at their bias
xmain vgm vgm mps mns vcas 0 stage
xaux vga vga aps ans vcas 0 stage

* stage currents: the main alone, then the aux aux_ratio times the main, lagging 90 degrees
im mns mps dc 0 ac 1
ia ans aps dc 0 ac {aux_ratio} -90

* ammeters into the combiner ports
vimp mps mp 0
vimn mns mn 0
viap aps ap 0
vian ans an 0
xcomb mp mn ap an vpa out 0 combiner
rl out 0 50

.control
set num_threads=1
let rpar_backoff = 0
op
let vcas_op = v(vcas)
let imain_op = -1000 * (i(vimp) + i(vimn))
if vcas_op < 1 or vcas_op > 2 or imain_op < 0.1
  echo "bias not at its quiescent point: vcas $&vcas_op V, main $&imain_op mA"
  quit 1
end
echo "vcas_op_v = $&vcas_op"
echo "main_idle_ma = $&imain_op"

* back-off: what the aux stage's own output takes counts against the network
ac lin 1 900meg 900meg
let pout = mag(v(out))^2 / 100
let pmain = 0.5 * real(v(mp) * conj(i(vimp)) + v(mn) * conj(i(vimn)))
let eff = 100 * pout / pmain
let zmain = v(mps, mns)
let rmain_backoff = real(zmain)
let xmain_backoff = imag(zmain)
let angle_backoff = 180 / pi * cph(zmain)
echo "eff_backoff_pct = $&eff"
echo "main_r_backoff_ohm = $&rmain_backoff"
echo "main_x_backoff_ohm = $&xmain_backoff"
echo "main_angle_backoff_deg = $&angle_backoff"

* the load the main's channel sees is |Z|^2/Re(Z), undefined where Re(Z) is not positive
if rmain_backoff > 0
  let const.rpar_backoff = mag(zmain)^2 / rmain_backoff
  echo "main_rpar_backoff_ohm = $&const.rpar_backoff"
else
  echo "main load at back-off has no positive real part, so main_rpar_backoff_ohm and load_ratio are not printed"
end

alterparam aux_ratio=1.1
reset
ac lin 1 900meg 900meg
let pout = mag(v(out))^2 / 100
let pports = 0.5 * real(v(mp) * conj(i(vimp)) + v(mn) * conj(i(vimn)) + v(ap) * conj(i(viap)) + v(an) * conj(i(vian)))
let eff = 100 * pout / pports
let zmain = v(mps, mns)
let zaux = v(aps, ans) * j(1) / 1.1
let rmain_peak = real(zmain)
let xmain_peak = imag(zmain)
let angle_peak = 180 / pi * cph(zmain)
let raux_peak = real(zaux)
let xaux_peak = imag(zaux)
echo "eff_peak_pct = $&eff"
echo "main_r_peak_ohm = $&rmain_peak"
echo "main_x_peak_ohm = $&xmain_peak"
echo "main_angle_peak_deg = $&angle_peak"
if rmain_peak > 0
  let rpar_peak = mag(zmain)^2 / rmain_peak
  echo "main_rpar_peak_ohm = $&rpar_peak"
  if const.rpar_backoff > 0
    let ratio = const.rpar_backoff / rpar_peak
    echo "load_ratio = $&ratio"
  end
else
  echo "main load at the peak has no positive real part, so main_rpar_peak_ohm and load_ratio are not printed"
end
echo "aux_r_peak_ohm = $&raux_peak"
echo "aux_x_peak_ohm = $&xaux_peak"
.endc
.end
