combiner impedance matrix at 900 MHz with both stages at their quiescent point
.param main_test=1 aux_test=0 parity=-1

* supplies and the real bias
vpa vpa 0 {vpa}
vdd vdd 0 {vdd}
xbias vdd vdd 0 vgm vga vcas vbd bias

* stages: main class ab, aux class c, gates held at their bias
xmain vgm vgm mps mns vcas 0 stage
xaux vga vga aps ans vcas 0 stage

* output admittance a side: a copy of each stage with its drains driven in antiphase
vomp omp 0 dc {vpa} ac 1
vomn omn 0 dc {vpa} ac -1
xomain vgm vgm omp omn vcas 0 stage
voap oap 0 dc {vpa} ac 1
voan oan 0 dc {vpa} ac -1
xoaux vga vga oap oan vcas 0 stage

* test currents into both sides of one port at a time, in antiphase for the fundamental and the odd
* harmonics and in phase for the even ones, which return through the centre taps
imp 0 mps dc 0 ac {main_test}
imn 0 mns dc 0 ac {main_test * parity}
iap 0 aps dc 0 ac {aux_test}
ian 0 ans dc 0 ac {aux_test * parity}

* ammeters into the combiner ports
vimp mps mp 0
vimn mns mn 0
viap aps ap 0
vian ans an 0
xcomb mp mn ap an vpa out 0 combiner
rl out 0 50

.control
set num_threads=1
op
let vcas_op = v(vcas)
let imain = -(i(vimp) + i(vimn)) / 2
let iaux = -(i(viap) + i(vian)) / 2
if vcas_op < 1 or vcas_op > 2 or imain < 1e-4 or iaux < 1e-6
  echo "bias not at its quiescent point: vcas $&vcas_op V, main $&imain A a side"
  quit 1
end
let rdc_main = (vpa - v(mp)) / imain
let rdc_aux = (vpa - v(ap)) / iaux
echo "main_idle_a = $&imain"
echo "aux_idle_a = $&iaux"
echo "rdc_main_ohm = $&rdc_main"
echo "rdc_aux_ohm = $&rdc_aux"

* output admittance a side, per volt on that side
ac lin 1 900meg 900meg
let yout_main_re = real(-i(vomp))
let yout_main_im = imag(-i(vomp))
let yout_aux_re = real(-i(voap))
let yout_aux_im = imag(-i(voap))
echo "yout_main_re_s = $&yout_main_re"
echo "yout_main_im_s = $&yout_main_im"
echo "yout_aux_re_s = $&yout_aux_re"
echo "yout_aux_im_s = $&yout_aux_im"

* port impedances and transfer to the output, per ampere of test current
foreach port main aux
  ac lin 1 900meg 900meg
  let zm_re = real(v(mps, mns))
  let zm_im = imag(v(mps, mns))
  let za_re = real(v(aps, ans))
  let za_im = imag(v(aps, ans))
  let zo_re = real(v(out))
  let zo_im = imag(v(out))
  echo "z_main_{$port}_re = $&zm_re"
  echo "z_main_{$port}_im = $&zm_im"
  echo "z_aux_{$port}_re = $&za_re"
  echo "z_aux_{$port}_im = $&za_im"
  echo "z_out_{$port}_re = $&zo_re"
  echo "z_out_{$port}_im = $&zo_im"
  alterparam main_test = 0
  alterparam aux_test = 1
  reset
end

* harmonics 2 to 4 of the side currents: the p side's voltage per ampere into each side of a port
foreach order 2 3 4
  let frequency = $order * 900e6
  let sign = 1 - 2 * ($order % 2)
  alterparam parity = $&sign
  let main_on = 1
  foreach port main aux
    let aux_on = 1 - main_on
    alterparam main_test = $&main_on
    alterparam aux_test = $&aux_on
    reset
    ac lin 1 $&frequency $&frequency
    let zm_re = real(v(mps))
    let zm_im = imag(v(mps))
    let za_re = real(v(aps))
    let za_im = imag(v(aps))
    echo "z{$order}_main_{$port}_re = $&zm_re"
    echo "z{$order}_main_{$port}_im = $&zm_im"
    echo "z{$order}_aux_{$port}_re = $&za_re"
    echo "z{$order}_aux_{$port}_im = $&za_im"
    let main_on = 0
  end
end

* output capacitance a side against the drain voltage, each stage at its own bias
setplot const
let count = 55
let vds = vector(count) / 10
let cout_main = vector(count)
let cout_aux = vector(count)
let index = 0
while index < count
  let vdrain = vds[index]
  alter vomp dc = $&vdrain
  alter vomn dc = $&vdrain
  alter voap dc = $&vdrain
  alter voan dc = $&vdrain
  ac lin 1 900meg 900meg
  let const.cout_main[const.index] = imag(-i(vomp)) / (2 * pi * 900e6)
  let const.cout_aux[const.index] = imag(-i(voap)) / (2 * pi * 900e6)
  destroy
  setplot const
  let index = index + 1
end

* printed once every run is done, so that no simulator note lands inside a row
let index = 0
while index < count
  let vdrain = vds[index]
  let main = cout_main[index]
  let aux = cout_aux[index]
  echo "output_capacitance $&vdrain $&main $&aux"
  let index = index + 1
end
.endc
.end
