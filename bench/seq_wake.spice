seq_wake
.include seq_cosim.spice

vsupply vdd 0 {vdd}

* sources
vclock clock_source 0 pulse(0 {vdd} 20n 100p 100p 15.525n 31.25n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 50n 0 50.1n {vdd})
rreset reset_source rst_n 1k
* en rises 1.5 ns after a clk edge, the slowest phase for the synchroniser
venable enable_source 0 pwl(0 0 209n 0 209.1n {vdd} 1100n {vdd} 1100.1n 0)
renable enable_source en 1k
cenable en 0 5f

* sequencer and its loads
xsequencer clk rst_n en bias_en drv_en ready vdd 0 seq_cosim
cbias bias_en 0 30f
cdriver drv_en 0 30f
cready ready 0 30f

.control
set num_threads=1
save vdd en bias_en drv_en ready
tran 20p 1300n

let half = v(vdd)[0] / 2
meas tran enable_rise when v(en)=$&half rise=1
meas tran ready_rise when v(ready)=$&half rise=1
meas tran enable_fall when v(en)=$&half fall=1
meas tran bias_fall when v(bias_en)=$&half fall=1
meas tran driver_fall when v(drv_en)=$&half fall=1
meas tran ready_fall when v(ready)=$&half fall=1

let last_fall = bias_fall
if driver_fall > last_fall
  let last_fall = driver_fall
end
if ready_fall > last_fall
  let last_fall = ready_fall
end
let ready_ns = (ready_rise - enable_rise) * 1e9
let clear_ns = (last_fall - enable_fall) * 1e9
echo "ready_ns = $&ready_ns"
echo "clear_ns = $&clear_ns"
.endc
.end
