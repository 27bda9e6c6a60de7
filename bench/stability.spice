stability: mu at the ports, kicks on the loops inside
.include circuit/angdor.spice

.param cm=0 auxtie=0 level=0
* available input power at back-off and near psat, dBm
.param pav_backoff=8 pav_sat=14
.param pav_dbm={level > 1 ? pav_sat : pav_backoff}
.param amp={level > 0 ? sqrt(8 * 50 * 1e-3 * 10**(pav_dbm / 10)) : 0}

* kick schedule: probe k is kicked at start + k * slot
.param start=5n slot=25n
.func tk(k) {start + k * slot}

* kicks: zero-charge doublets of two half widths, so an rc node returns at once
* and only a ringing or growing mode is left 20 ns later
.param edge=20p half=0.1n half_core=1n
.param ikick=2m ikick_gate=1m ikick_cas=1m ikick_core=0.2m

.include bench/supplies.spice
ven en_s 0 {vdd}
rbe en_s bias_en 100
rde en_s drv_en 100

* port 1: 50 ohm, differential through a near-ideal balun, or common mode;
* it also carries the drive of the transients
vp1 p1 0 dc 0 ac 1 sin(0 {amp} 900meg) portnum 1 z0 50
lbal1 p1 0 10u
lbal2 bp bn 10u
kbal lbal1 lbal2 0.99999
rbaldc bn 0 1meg
rdp bp rfip {1 + cm * 1e12}
rdn bn rfin {1 + cm * 1e12}
rcp p1 rfip {1e12 - cm * (1e12 - 1)}
rcn p1 rfin {1e12 - cm * (1e12 - 1)}

* port 2: the antenna
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfip rfin rfout vpa vdd 0 bias_en drv_en angdor

* the auxiliary gate raised to the main gate bias
rtie xdut.vga xdut.vgm {1 + (1 - auxtie) * 1e12}

* twin of the macro, never kicked. Under drive a kick response is the kicked macro less
* the twin on one time grid, which cancels the drive exactly; at rest the twin must not move.
vrpa rvpa_s 0 {vpa}
rrpa rvpa_s rvpa 0.1
vrdd rvdd_s 0 {vdd}
rrdd rvdd_s rvdd 0.1
vren ren_s 0 {vdd}
rrbe ren_s rbias_en 100
rrde ren_s rdrv_en 100
vr1 rp1 0 dc 0 sin(0 {amp} 900meg)
rr1 rp1 rp1x 50
lrbal1 rp1x 0 10u
lrbal2 rbp rbn 10u
krbal lrbal1 lrbal2 0.99999
rrbaldc rbn 0 1meg
rrdp rbp rrfip 1
rrdn rbn rrfin 1
rrl rrfout 0 50
xref rrfip rrfin rrfout rvpa rvdd 0 rbias_en rdrv_en angdor
rrtie xref.vga xref.vgm {1 + (1 - auxtie) * 1e12}

* drain common mode, main and auxiliary
ikmp 0 xdut.mp pwl(0 0 {tk(0)} 0 {tk(0)+edge} {ikick} {tk(0)+half} {ikick} {tk(0)+half+2*edge} {-ikick} {tk(0)+2*half+edge} {-ikick} {tk(0)+2*half+2*edge} 0)
ikmn 0 xdut.mn pwl(0 0 {tk(0)} 0 {tk(0)+edge} {ikick} {tk(0)+half} {ikick} {tk(0)+half+2*edge} {-ikick} {tk(0)+2*half+edge} {-ikick} {tk(0)+2*half+2*edge} 0)
ikap 0 xdut.ap pwl(0 0 {tk(1)} 0 {tk(1)+edge} {ikick} {tk(1)+half} {ikick} {tk(1)+half+2*edge} {-ikick} {tk(1)+2*half+edge} {-ikick} {tk(1)+2*half+2*edge} 0)
ikan 0 xdut.an pwl(0 0 {tk(1)} 0 {tk(1)+edge} {ikick} {tk(1)+half} {ikick} {tk(1)+half+2*edge} {-ikick} {tk(1)+2*half+edge} {-ikick} {tk(1)+2*half+2*edge} 0)

* gate common mode, main and auxiliary
ikgmp 0 xdut.gmp pwl(0 0 {tk(2)} 0 {tk(2)+edge} {ikick_gate} {tk(2)+half} {ikick_gate} {tk(2)+half+2*edge} {-ikick_gate} {tk(2)+2*half+edge} {-ikick_gate} {tk(2)+2*half+2*edge} 0)
ikgmn 0 xdut.gmn pwl(0 0 {tk(2)} 0 {tk(2)+edge} {ikick_gate} {tk(2)+half} {ikick_gate} {tk(2)+half+2*edge} {-ikick_gate} {tk(2)+2*half+edge} {-ikick_gate} {tk(2)+2*half+2*edge} 0)
ikgap 0 xdut.gap pwl(0 0 {tk(3)} 0 {tk(3)+edge} {ikick_gate} {tk(3)+half} {ikick_gate} {tk(3)+half+2*edge} {-ikick_gate} {tk(3)+2*half+edge} {-ikick_gate} {tk(3)+2*half+2*edge} 0)
ikgan 0 xdut.gan pwl(0 0 {tk(3)} 0 {tk(3)+edge} {ikick_gate} {tk(3)+half} {ikick_gate} {tk(3)+half+2*edge} {-ikick_gate} {tk(3)+2*half+edge} {-ikick_gate} {tk(3)+2*half+2*edge} 0)

* cascode gate
ikcas 0 xdut.vcas pwl(0 0 {tk(4)} 0 {tk(4)+edge} {ikick_cas} {tk(4)+half} {ikick_cas} {tk(4)+half+2*edge} {-ikick_cas} {tk(4)+2*half+edge} {-ikick_cas} {tk(4)+2*half+2*edge} 0)

* constant-gm core, with a longer doublet for its slower loop
ikcore 0 xdut.xbias.pg pwl(0 0 {tk(5)} 0 {tk(5)+edge} {ikick_core} {tk(5)+half_core} {ikick_core} {tk(5)+half_core+2*edge} {-ikick_core} {tk(5)+2*half_core+edge} {-ikick_core} {tk(5)+2*half_core+2*edge} 0)

* odd mode: the main drains differentially against the auxiliary drains
ikomp 0 xdut.mp pwl(0 0 {tk(6)} 0 {tk(6)+edge} {ikick} {tk(6)+half} {ikick} {tk(6)+half+2*edge} {-ikick} {tk(6)+2*half+edge} {-ikick} {tk(6)+2*half+2*edge} 0)
ikomn xdut.mn 0 pwl(0 0 {tk(6)} 0 {tk(6)+edge} {ikick} {tk(6)+half} {ikick} {tk(6)+half+2*edge} {-ikick} {tk(6)+2*half+edge} {-ikick} {tk(6)+2*half+2*edge} 0)
ikoap xdut.ap 0 pwl(0 0 {tk(6)} 0 {tk(6)+edge} {ikick} {tk(6)+half} {ikick} {tk(6)+half+2*edge} {-ikick} {tk(6)+2*half+edge} {-ikick} {tk(6)+2*half+2*edge} 0)
ikoan 0 xdut.an pwl(0 0 {tk(6)} 0 {tk(6)+edge} {ikick} {tk(6)+half} {ikick} {tk(6)+half+2*edge} {-ikick} {tk(6)+2*half+edge} {-ikick} {tk(6)+2*half+2*edge} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* mu at the ports: differential and common mode, auxiliary on its own bias and on the main one
let mu_worst = 1e9
foreach case 0 1 2 3
  if $case = 1
    alterparam cm=1
  end
  if $case = 2
    alterparam cm=0
    alterparam auxtie=1
  end
  if $case = 3
    alterparam cm=1
  end
  reset
  sp dec 40 100meg 10g
  let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
  let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * conj(s_1_1)) + mag(s_1_2 * s_2_1))
  let mu_case = minimum(mu)
  echo "mu_case$case = $&mu_case"
  if mu_case < const.mu_worst
    let const.mu_worst = mu_case
  end
end
echo "mu_min = $&const.mu_worst"
alterparam cm=0

* kicks: at the quiescent point with the auxiliary gate on the main bias, then inside
* the drive at back-off and at psat after the gate feeds have settled
save xdut.mp xdut.mn xdut.ap xdut.an xdut.gmp xdut.gmn xdut.gap xdut.gan xdut.vcas xdut.xbias.pg
+ xref.mp xref.mn xref.ap xref.an xref.gmp xref.gmn xref.gap xref.gan xref.vcas xref.xbias.pg
echo "condition probe time" > kicks.txt
set width = 25e-9
set step = 19.8413e-12
foreach level 0 1 2
  alterparam level=$level
  if $level = 0
    set condition = quiet
    alterparam auxtie=1
    set first = 5e-9
    set against = 0
    set longest = 60p
  end
  if $level = 1
    set condition = backoff
    alterparam auxtie=0
    set first = 40e-9
    set against = 1
    set longest = 25p
  end
  if $level = 2
    set condition = psat
  end
  alterparam start=$first
  alterparam slot=$width
  reset
  let tstop = $first + 7 * $width
  tran $step $&tstop 0 $longest
  let drain_main = (v(xdut.mp) + v(xdut.mn) - $against * (v(xref.mp) + v(xref.mn))) / 2
  let drain_aux = (v(xdut.ap) + v(xdut.an) - $against * (v(xref.ap) + v(xref.an))) / 2
  let gate_main = (v(xdut.gmp) + v(xdut.gmn) - $against * (v(xref.gmp) + v(xref.gmn))) / 2
  let gate_aux = (v(xdut.gap) + v(xdut.gan) - $against * (v(xref.gap) + v(xref.gan))) / 2
  let cascode = v(xdut.vcas) - $against * v(xref.vcas)
  let core = v(xdut.xbias.pg) - $against * v(xref.xbias.pg)
  let odd = (v(xdut.mp) - v(xdut.mn) - v(xdut.ap) + v(xdut.an) - $against * (v(xref.mp) - v(xref.mn) - v(xref.ap) + v(xref.an))) / 4
  let ref_drain_main = (v(xref.mp) + v(xref.mn)) / 2
  let ref_drain_aux = (v(xref.ap) + v(xref.an)) / 2
  let ref_gate_main = (v(xref.gmp) + v(xref.gmn)) / 2
  let ref_gate_aux = (v(xref.gap) + v(xref.gan)) / 2
  let ref_cascode = v(xref.vcas)
  let ref_core = v(xref.xbias.pg)
  let ref_odd = (v(xref.mp) - v(xref.mn) - v(xref.ap) + v(xref.an)) / 4
  linearize drain_main drain_aux gate_main gate_aux cascode core odd ref_drain_main ref_drain_aux ref_gate_main ref_gate_aux ref_cascode ref_core ref_odd
  wrdata kick_{$condition}.txt drain_main drain_aux gate_main gate_aux cascode core odd ref_drain_main ref_drain_aux ref_gate_main ref_gate_aux ref_cascode ref_core ref_odd
  let index = 0
  foreach probe drain_main drain_aux gate_main gate_aux cascode core odd
    let kicked = $first + index * $width
    echo "$condition $probe $&kicked" >> kicks.txt
    let index = index + 1
  end
end
.endc
.end
