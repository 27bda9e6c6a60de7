wake-up of the macro with no rf: gate biases from bias_en, driver current from drv_en
.include circuit/angdor.spice
.include bench/supplies.spice

* enables behind 100 ohm with 100 ps edges: bias at 50 ns, drivers at 1050 ns
vbe be_s 0 pwl(0 0 50n 0 50.1n {vdd})
rbe be_s bias_en 100
vde de_s 0 pwl(0 0 1050n 0 1050.1n {vdd})
rde de_s drv_en 100

* rf inputs idle at the 50 ohm source
rsp rfip 0 25
rsn rfin 0 25
rl rfout 0 50
xdut rfip rfin rfout vpa vdd 0 bias_en drv_en angdor

.save bias_en drv_en xdut.gmp xdut.gmn xdut.gap xdut.gan
+ @m.xdut.xdrvm.xmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdrvm.xmn.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.5n 1500n 0 0.5n
let gate_main = (v(xdut.gmp) + v(xdut.gmn)) / 2
let gate_aux = (v(xdut.gap) + v(xdut.gan)) / 2
let pair_main = @m.xdut.xdrvm.xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdrvm.xmn.msky130_fd_pr__nfet_01v8[id]
let bias_enable = v(bias_en)
let driver_enable = v(drv_en)
linearize gate_main gate_aux pair_main bias_enable driver_enable
wrdata wake.txt gate_main gate_aux pair_main bias_enable driver_enable
.endc
.end
