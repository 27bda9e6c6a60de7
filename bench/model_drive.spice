splitter and drivers loaded by the stages: complex gain per branch at 900 MHz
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

* per volt of source voltage, differential
let lead = v(xdut.ip) - v(xdut.in)
let lag = v(xdut.qp) - v(xdut.qn)
let main = v(xdut.gmp) - v(xdut.gmn)
let aux = v(xdut.gap) - v(xdut.gan)
let split_main_mag = mag(lead)
let split_main_deg = 180 / pi * cph(lead)
let split_aux_mag = mag(lag)
let split_aux_deg = 180 / pi * cph(lag)
let driver_main_mag = mag(main / lead)
let driver_main_deg = 180 / pi * cph(main / lead)
let driver_aux_mag = mag(aux / lag)
let driver_aux_deg = 180 / pi * cph(aux / lag)
echo "split_main_mag = $&split_main_mag"
echo "split_main_deg = $&split_main_deg"
echo "split_aux_mag = $&split_aux_mag"
echo "split_aux_deg = $&split_aux_deg"
echo "driver_main_mag = $&driver_main_mag"
echo "driver_main_deg = $&driver_main_deg"
echo "driver_aux_mag = $&driver_aux_mag"
echo "driver_aux_deg = $&driver_aux_deg"
.endc
.end
