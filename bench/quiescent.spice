quiescent current of the macro, enabled with no rf
.include circuit/angdor.spice

* rf inputs idle at the 50 ohm source
rsp rfip 0 25
rsn rfin 0 25
rl rfout 0 50

.include bench/supplies.spice

* enables with 100 ps edges behind 100 ohm
vbe be_s 0 pwl(0 0 100n 0 100.1n {vdd})
rbe be_s bias_en 100
vde de_s 0 pwl(0 0 600n 0 600.1n {vdd})
rde de_s drv_en 100

xdut rfip rfin rfout vpa vdd 0 bias_en drv_en angdor

.control
set num_threads=1
tran 1n 3u
meas tran ipa avg i(vpa) from=2.5u to=3u
meas tran idd avg i(vdd) from=2.5u to=3u
meas tran gate_dc avg v(xdut.ip) from=2.5u to=3u
meas tran vbd_dc avg v(xdut.vbd) from=2.5u to=3u
meas tran vgm_dc avg v(xdut.gmp) from=2.5u to=3u
meas tran vga_dc avg v(xdut.gap) from=2.5u to=3u
meas tran vcas_dc avg v(xdut.vcas) from=2.5u to=3u
let iq = -(ipa + idd) * 1e3
let iq_pa = -ipa * 1e3
let iq_bias = -idd * 1e3
let gate_offset = (gate_dc - vbd_dc) * 1e3
echo "iq_ma = $&iq"
echo "iq_vpa_ma = $&iq_pa"
echo "iq_vdd_ma = $&iq_bias"
echo "driver_gate_dc_v = $&gate_dc"
echo "driver_gate_offset_mv = $&gate_offset"
echo "main_gate_dc_v = $&vgm_dc"
echo "aux_gate_dc_v = $&vga_dc"
echo "vcas_v = $&vcas_dc"
.endc
.end
