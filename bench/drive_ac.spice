splitter and drivers loaded by the stages: gate amplitude ratio and phase
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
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

.include bench/harness.spice
xamp rfip rfin rfout vpa vdd 0 en en en vgm vga vga vcas vbd harness

.control
set num_threads=1
ac lin 1 900meg 900meg
let main = v(xamp.gmp) - v(xamp.gmn)
let aux = v(xamp.gap) - v(xamp.gan)
let lead = v(xamp.ip) - v(xamp.in)
let lag = v(xamp.qp) - v(xamp.qn)
let ratio = mag(aux) / mag(main)
let phase = 180 / pi * cph(aux / main)
let split_ratio = mag(lag) / mag(lead)
let split_phase = 180 / pi * cph(lag / lead)
let main_gain = 20 * log10(mag(main))
let aux_gain = 20 * log10(mag(aux))
echo "gate_ratio = $&ratio"
echo "gate_phase_deg = $&phase"
echo "split_ratio = $&split_ratio"
echo "split_phase_deg = $&split_phase"
echo "main_gate_gain_db = $&main_gain"
echo "aux_gate_gain_db = $&aux_gain"
.endc
.end
