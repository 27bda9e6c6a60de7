combiner loads and passive efficiency with ideal doherty currents
.param ia_mag=0

* stage currents: main alone, then the aux equal and lagging by 90 degrees
vpa vpa 0 {vpa}
rl out 0 50
im mn mp dc 0 ac 1
ia an ap dc 0 ac {ia_mag} -90
xcomb mp mn ap an vpa out 0 combiner

.control
set num_threads=1
ac lin 1 900meg 900meg
let rload_main_backoff = real(v(mp, mn))
let passive = 100 * (mag(v(out))^2 / 100) / (real(v(mp, mn)) / 2)
echo "rload_main_backoff_ohm = $&rload_main_backoff"
echo "passive_eff_backoff_pct = $&passive"

alterparam ia_mag=1
reset
ac lin 1 900meg 900meg
let rload_main_peak = real(v(mp, mn))
let rload_aux_peak = 0 - imag(v(ap, an))
let passive = 100 * (mag(v(out))^2 / 100) / ((rload_main_peak + rload_aux_peak) / 2)
echo "rload_main_peak_ohm = $&rload_main_peak"
echo "rload_aux_peak_ohm = $&rload_aux_peak"
echo "passive_eff_peak_pct = $&passive"
.endc
.end
