the macro at the model bench's input levels, one settled transient a level
.include circuit/angdor.spice
.include bench/supplies.spice
.include bench/source.spice
.param pav_dbm=0 tone_delay=0 tsettle=150n tcheck=100n
.csparam tstop={tsettle + tcheck}
.csparam tkeep={tsettle - 6n}

* static enable behind 100 ohm
ven en_s 0 {vdd}
ren en_s en 100
rl rfout 0 50
xdut rfip rfin rfout vpa vdd 0 en en angdor

.save sp sn rfout i(vpa)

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
  let vout = v(rfout)
  let ipa = -i(vpa)
  linearize vin vout ipa
  wrdata macro_{$&index}.txt vin vout ipa
  setplot const
  let index = index + 1
end
.endc
.end
