wrdata format of ngspice for the measurement reader
vsource a 0 sin(0.5 1 900e6 0 0 30)
rtop a b 50
rbottom b 0 50
.control
set num_threads=1
tran 20p 6.7n 0 1p
let vin = v(a) - v(b)
let iload = -i(vsource)
linearize vin iload
set wr_singlescale
set wr_vecnames
wrdata wrdata.txt vin iload
.endc
.end
