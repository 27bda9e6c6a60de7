wake-up from power-down: time to ready, gate bias error at ready, vpa current at en low
.include circuit/angdor.spice
.include bench/seq_cosim.spice

.include bench/supplies.spice

* 32 MHz reference, reset release, enable up at 100 ns and down at 3 us
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 15.525n 31.25n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_s rst_n 100
ven en_s 0 pwl(0 0 100n 0 100.1n {vdd} 3u {vdd} 3.0001u 0)
ren en_s en 100

* rf inputs idle at the 50 ohm source
rsp rfip 0 25
rsn rfin 0 25
rl rfout 0 50

xseq clk rst_n en bias_en drv_en ready vdd 0 seq_cosim
cready ready 0 20f
xdut rfip rfin rfout vpa vdd 0 bias_en drv_en angdor

.csparam half={vdd/2}
.save en ready xdut.gmp xdut.gmn xdut.gap xdut.gan xdut.vcas i(vpa)
+ bias_en drv_en xdut.vgm xdut.vga

.control
set num_threads=1
tran 1n 3.5u 0 1n
meas tran ten when v(en)=$&half rise=1
meas tran tready when v(ready)=$&half rise=1
let ready_ns = (tready - ten) * 1e9
echo "ready_ns = $&ready_ns"

* settled values 2 us after ready, errors at ready
let worst = 0
foreach gate gmp gmn gap gan
  meas tran at_ready find v(xdut.$gate) when v(ready)=$&half rise=1
  meas tran settled avg v(xdut.$gate) from=2.8u to=2.95u
  let error = 100 * abs(at_ready - settled) / settled
  echo "error_{$gate}_pct = $&error"
  if error > worst
    let worst = error
  end
end
echo "bias_error_pct = $&worst"

* vpa surge as en falls
meas tran ipa_min min i(vpa) from=3u to=3.5u
meas tran ipa_idle avg i(vpa) from=2.8u to=2.95u
let surge = -ipa_min * 1e3
echo "ipa_peak_en_low_ma = $&surge"

* waveform for the datasheet
let vgm = v(xdut.vgm)
let vga = v(xdut.vga)
set wr_singlescale
set wr_vecnames
linearize en bias_en drv_en ready vgm vga
wrdata wake_wave.txt en bias_en drv_en ready vgm vga
.endc
.end
