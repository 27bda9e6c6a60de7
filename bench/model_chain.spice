drive chain under drive: splitter, drivers and stages into tuned resistive drain loads, one settled transient a level
.include bench/supplies.spice
.include bench/source.spice
.param pav_dbm=0 tone_delay=0 tsettle=250n tcheck=100n
.param held=0
* The class-C aux current follows vga, which still moves by 0.7 mV between 150 and 250 ns of drive
* at ss_cold, so the chain settles 250 ns, 100 ns longer than the macro.
.csparam tstop={tsettle + tcheck}
.csparam tkeep={tsettle - 6n}

* static enable behind 100 ohm
ven en_s 0 {vdd}
ren en_s en 100

xsplit rfip rfin ip in qp qn vbd 0 splitter
xdrvm ip in gmp gmn vbd vgm en vdd 0 driver loads=5
xdrva qp qn gap gan vbd vga en vdd 0 driver loads=5
xmain gmp gmn mp mn vcas 0 stage
xaux gap gan ap an vcas 0 stage
xbias en vdd 0 vgm vga vcas vbd bias

* Each drain side sees a tank tuned to 900 MHz with the stage's own output capacitance and a resistor near
* its load in the macro (main 90 ohm, aux 60 ohm a side), so the drains swing and load the gates as in use.
* With held=1 the tank capacitor is 1 nF and holds the drain at its dc level. These test loads are ideal
* elements of the bench, and the coils have the combiner's Q of 12.
.subckt drain_load node supply radd=90 cadd=2p
lfeed supply feed 10n
rfeed feed node 4.7
ctune node 0 {cadd}
cblock node load 20p
rload load 0 {radd}
.ends drain_load
xlmp mpl vpa drain_load radd=90 cadd={held ? 1n : 2.1p}
xlmn mnl vpa drain_load radd=90 cadd={held ? 1n : 2.1p}
xlap apl vpa drain_load radd=60 cadd={held ? 1n : 1.85p}
xlan anl vpa drain_load radd=60 cadd={held ? 1n : 1.85p}

* ammeters into the stage drains
vmp mpl mp 0
vmn mnl mn 0
vap apl ap 0
van anl an 0

.save sp sn gmp gmn gap gan mp ap vgm vga i(vmp) i(vmn) i(vap) i(van)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* levels in dBm, replaced by the model bench for each run
compose levels values 0

let index = 0
while index < length(levels)
  let level = levels[index]
  alterparam pav_dbm = $&level
  reset
  tran 20p $&tstop $&tkeep 20p
  let vin = v(sp) - v(sn)
  let gate_main = v(gmp) - v(gmn)
  let gate_aux = v(gap) - v(gan)
  let bias_main = v(vgm)
  let bias_aux = v(vga)
  let drain_main = v(mp)
  let drain_aux = v(ap)
  let main_p = i(vmp)
  let main_n = i(vmn)
  let aux_p = i(vap)
  let aux_n = i(van)
  linearize vin gate_main gate_aux drain_main drain_aux bias_main bias_aux main_p main_n aux_p aux_n
  wrdata chain_{$&index}.txt vin gate_main gate_aux drain_main drain_aux bias_main bias_aux main_p main_n aux_p aux_n
  setplot const
  let index = index + 1
end
.endc
.end
