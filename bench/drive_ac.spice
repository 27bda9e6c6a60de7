splitter and drivers loaded by the stages: gate amplitude ratio and phase
.include circuit/angdor.spice
.include bench/supplies.spice
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp rfip 25
rsn sn rfin 25

* static enable behind 100 ohm
ven en_s 0 {vdd}
ren en_s en 100
rl rfout 0 50
xdut rfip rfin rfout vpa vdd 0 en en angdor

.control
set num_threads=1
ac lin 1 900meg 900meg
let pin = v(rfip) - v(rfin)
let lead = v(xdut.ip) - v(xdut.in)
let lag = v(xdut.qp) - v(xdut.qn)
let main = v(xdut.gmp) - v(xdut.gmn)
let aux = v(xdut.gap) - v(xdut.gan)
let ratio = mag(aux) / mag(main)
let phase = 180 / pi * cph(aux / main)
let split_ratio = mag(lag) / mag(lead)
let split_phase = 180 / pi * cph(lag / lead)
let pin_db = 20 * log10(mag(pin))
let lead_db = 20 * log10(mag(lead))
let lag_db = 20 * log10(mag(lag))
let main_gain = 20 * log10(mag(main))
let aux_gain = 20 * log10(mag(aux))
echo "gate_ratio = $&ratio"
echo "gate_phase_deg = $&phase"
echo "split_ratio = $&split_ratio"
echo "split_phase_deg = $&split_phase"
echo "pin_gain_db = $&pin_db"
echo "lead_gain_db = $&lead_db"
echo "lag_gain_db = $&lag_db"
echo "main_gate_gain_db = $&main_gain"
echo "aux_gate_gain_db = $&aux_gain"
.endc
.end
