startup: bias reference current after a slow supply ramp and after enable

.param trise=100u tenable=1n tedge=100u kick=0 tstop=120u

* supplies and enable
vsup vdd 0 pwl(0 0 {trise} {vdd})
ven endrive 0 pwl(0 0 {tenable} 0 {tenable+tedge} {vdd})
ren endrive en 500
cen en 0 5f

xdut en vdd 0 vgm vga vcas vbd bias

* stage gate feeds, two sides each
rgm1 vgm gm1 5k
cgm1 gm1 0 5p
rgm2 vgm gm2 5k
cgm2 gm2 0 5p
rga1 vga ga1 5k
cga1 ga1 0 5p
rga2 vga ga2 5k
cga2 ga2 0 5p
ccas vcas 0 2p
rbd vbd bd 4k
cbd bd 0 2p
cbdg vbd 0 1.5p

* reference current, read from a copy of the core mirror into a copy of its diode
xcopy copyd xdut.pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
vref copyd copyn 0
xcopyn copyn copyn 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=81 ps=81

* kick into the core diode, used by the forced run only
ikick 0 xdut.ng pulse(0 {kick} 100n 1n 1n 1u 1)

.control
set num_threads=1

* forced run: supply up at once, enable high, core kicked on
alterparam trise=1n
alterparam tenable=1n
alterparam tedge=100p
alterparam kick=20u
alterparam tstop=20u
reset
tran 2n 20u
let iforced = i(vref)[length(i(vref))-1]
set iforced = "$&iforced"

* slow supply ramp with enable tied high
alterparam trise=100u
alterparam tenable=1n
alterparam tedge=100u
alterparam kick=0
reset
tran 20n 120u
let iramp = i(vref)[length(i(vref))-1]
set iramp = "$&iramp"

* supply first, then a real enable edge
alterparam trise=2u
alterparam tenable=10u
alterparam tedge=100p
alterparam kick=0
reset
tran 2n 30u
let ienable = i(vref)[length(i(vref))-1]
set ienable = "$&ienable"

let iforced = $iforced
let iramp = $iramp
let ienable = $ienable
let ratio_ramp = iramp / iforced
let ratio_enable = ienable / iforced
let ratio = ratio_enable
if ratio_ramp < ratio_enable
  let ratio = ratio_ramp
end
let iref_ua = iforced * 1e6
echo "iref_ua = $&iref_ua"
echo "ratio_ramp = $&ratio_ramp"
echo "ratio_enable = $&ratio_enable"

* the forced reference must sit within a factor of 2 of the 24.5 uA design
if iref_ua > 12.25
  if iref_ua < 49
    echo "ratio = $&ratio"
  end
end
.endc
.end
