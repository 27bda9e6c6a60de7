startup: bias reference current of the macro after a slow supply ramp and after enable
.include circuit/angdor.spice

.param trise=100u tenable=1n tedge=100u kick=0 tstop=120u

* supplies and enables; vpa is up from the start, as from a battery
vsup vdd_s 0 pwl(0 0 {trise} {vdd})
rdd vdd_s vdd 0.1
vpa vpa_s 0 {vpa}
rpa vpa_s vpa 0.1
ven endrive 0 pwl(0 0 {tenable} 0 {tenable+tedge} {vdd})
rbe endrive bias_en 500
rde endrive drv_en 500

* rf inputs idle at the 50 ohm source
rsp rfip 0 25
rsn rfin 0 25
rl rfout 0 50

xdut rfip rfin rfout vpa vdd 0 bias_en drv_en angdor

* kick into the core diode, used by the forced run only
ikick 0 xdut.xbias.ng pulse(0 {kick} 100n 1n 1n 1u 1)

* the reference is the current of the core's nmos diode
.save @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8[id] xdut.vgm xdut.vcas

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
let iref = @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
let iforced = iref[length(iref)-1]
set iforced = "$&iforced"

* slow supply ramp with enable tied high
alterparam trise=100u
alterparam tenable=1n
alterparam tedge=100u
alterparam kick=0
reset
tran 20n 120u
let iref = @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
let iramp = iref[length(iref)-1]
set iramp = "$&iramp"

* supply first, then a real enable edge
alterparam trise=2u
alterparam tenable=10u
alterparam tedge=100p
alterparam kick=0
reset
tran 2n 30u
let iref = @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
let ienable = iref[length(iref)-1]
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
