power-down current of the macro and its sequencer, clock running
.include circuit/angdor.spice
.include build/sequencer_cells.spice

.include bench/supplies.spice
vdl vdl_s 0 {vdd}
rdl vdl_s vddl 0.1

* 32 MHz reference keeps running; en pulses once, so the part is measured
* after a real power-down rather than from reset
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 15.525n 31.25n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_s rst_n 100
ven en_s 0 pwl(0 0 100n 0 100.1n {vdd} 1.2u {vdd} 1.2001u 0)
ren en_s en 100

* rf inputs idle at the 50 ohm source
rsp rfip 0 25
rsn rfin 0 25
rl rfout 0 50

xseq clk rst_n en bias_en drv_en ready vddl 0 sequencer_cells
cready ready 0 20f
xdut rfip rfin rfout vpa vdd 0 bias_en drv_en angdor

.save i(vpa) i(vdd) i(vdl) bias_en drv_en ready

.control
set num_threads=1
tran 1n 3.005u 0 1n
meas tran ipa avg i(vpa) from=2.38u to=3.005u
meas tran idd avg i(vdd) from=2.38u to=3.005u
meas tran idl avg i(vdl) from=2.38u to=3.005u
let ipd = -(ipa + idd + idl) * 1e6
let ipd_pa = -ipa * 1e6
let ipd_dd = -idd * 1e6
let ipd_logic = -idl * 1e6
echo "ipd_ua = $&ipd"
echo "ipd_vpa_ua = $&ipd_pa"
echo "ipd_vdd_ua = $&ipd_dd"
echo "ipd_logic_ua = $&ipd_logic"
.endc
.end
