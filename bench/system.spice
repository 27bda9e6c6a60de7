whole amplifier woken from power-down by its sequencer, then driven into saturation
.include circuit/angdor.spice
.include bench/seq_cosim.spice
.param pav_dbm=16 tone_delay=1.1u

.include bench/supplies.spice

* 32 MHz reference, reset release and enable, 100 ps edges behind 100 ohm
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 15.525n 31.25n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_s rst_n 100
ven en_s 0 pwl(0 0 100n 0 100.1n {vdd})
ren en_s en 100

* the source comes on once the sequencer has reported ready
.include bench/source.spice
rl rfout 0 50

xseq clk rst_n en bias_en drv_en ready vdd 0 seq_cosim
cready ready 0 20f
xdut rfip rfin rfout vpa vdd 0 bias_en drv_en angdor

.csparam half={vdd/2}
.save rfout en ready

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 20p 1.15u 0 20p
meas tran ten when v(en)=$&half rise=1
meas tran tready when v(ready)=$&half rise=1
let ready_ns = (tready - ten) * 1e9
echo "ready_ns = $&ready_ns"
if tready < 1.1u
  let vout = v(rfout)
  linearize vout
  wrdata system.txt vout
end
.endc
.end
