seq_power
.include ../build/sequencer_cells.spice

vlogic vdd_logic 0 {vdd}

* sources
vclock clock_source 0 pulse(0 {vdd} 20n 100p 100p 15.525n 31.25n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 30n 0 30.1n {vdd})
rreset reset_source rst_n 1k
venable enable_source 0 pwl(0 0 45n 0 45.1n {vdd} 260n {vdd} 260.1n 0)
renable enable_source en 1k
cenable en 0 5f

* logic and its output buffers on one supply
xsequencer clk rst_n en bias_logic drv_logic ready_logic vdd_logic 0 sequencer_cells
xbias bias_logic 0 0 vdd_logic vdd_logic bias_en sky130_fd_sc_hd__buf_2
xdriver drv_logic 0 0 vdd_logic vdd_logic drv_en sky130_fd_sc_hd__buf_2
xready ready_logic 0 0 vdd_logic vdd_logic ready sky130_fd_sc_hd__buf_2
cbias bias_en 0 30f
cdriver drv_en 0 30f
cready ready 0 30f

.control
set num_threads=1
save bias_en drv_en ready i(vlogic)
tran 50p 850n

* 16 whole clk periods, starting 72.5 ns after en falls
meas tran bias_awake find v(bias_en) at=250n
meas tran bias_idle max v(bias_en) from=332.5n to=832.5n
meas tran supply_average avg i(vlogic) from=332.5n to=832.5n
let iseq_ua = -supply_average * 1e6
echo "bias_awake_v = $&bias_awake"
echo "bias_idle_v = $&bias_idle"
echo "iseq_ua = $&iseq_ua"
.endc
.end
