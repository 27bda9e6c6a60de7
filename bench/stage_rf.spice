stage alone at 900 mhz into a tuned 150 ohm differential load, one settled transient a drive level
.include bench/supplies.spice
.param drive=0.76 tsettle=150n tcheck=100n rl=150
.csparam tstop={tsettle + tcheck}
.csparam tkeep={tsettle - 6n}
.csparam check={tcheck}
.csparam load={rl}

* real bias block, enabled behind 100 ohm
ven en_s 0 {vdd}
ren en_s en 100
xbias en vdd 0 vgm vga vcas vbd bias

* gate drive: 120 ohm, 7 pF coupling and 2 kohm feeds from vgm, the drivers' output network
* when the lumped and full extractions were compared; drive is the differential source amplitude
vsp sp 0 dc 0 sin(0 {drive / 2} 900meg)
vsn sn 0 dc 0 sin(0 {-drive / 2} 900meg)
rsp sp cp 120
rsn sn cn 120
xccp cp gp sky130_fd_pr__cap_mim_m3_1 w=59 l=59 m=1
xccn cn gn sky130_fd_pr__cap_mim_m3_1 w=59 l=59 m=1
xrfp vgm gp 0 sky130_fd_pr__res_high_po w=1 l=4.99
xrfn vgm gn 0 sky130_fd_pr__res_high_po w=1 l=4.99

* load: the combiner's absorbed capacitor and 150 ohm across the drains, fed from vpa
* through lossless coils that resonate 2.13 pF differential (the stage's 0.52 pF and
* the capacitor at cap high)
lp vpa dp 7.34n
ln vpa dn 7.34n
rload dp dn {rl}
xce dp dn sky130_fd_pr__cap_mim_m3_1 w=26.84 l=26.84 m=1

xdut gp gn dp dn vcas 0 stage

* klu, since the full RC extraction has tens of thousands of nodes
.options klu

.save sp sn gp gn dp dn vgm vcas i(vpa) i(lp) i(ln) @c.xce.c1[i]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 20p $&tstop $&tkeep 20p

* drain currents into the stage's pins, from the load's branches
let vs = v(sp) - v(sn)
let vg = v(gp) - v(gn)
let vd = v(dp) - v(dn)
let idp = i(lp) - vd / load - @c.xce.c1[i]
let idn = i(ln) + vd / load + @c.xce.c1[i]
let ipa = -i(vpa)
let gate = (v(gp) + v(gn)) / 2
let bias = v(vgm)
let cascode = v(vcas)
linearize vs vg vd idp idn ipa gate bias cascode
wrdata stage_rf.txt vs vg vd idp idn ipa gate bias cascode

* the same columns ending tcheck earlier
let last = length(time) - 1
let steps = floor(check / (time[1] - time[0]) + 0.5)
let cut = last - steps
let time_early = time[0,cut]
let vs_early = vs[0,cut]
let vg_early = vg[0,cut]
let vd_early = vd[0,cut]
let idp_early = idp[0,cut]
let idn_early = idn[0,cut]
let ipa_early = ipa[0,cut]
let gate_early = gate[0,cut]
let bias_early = bias[0,cut]
let cascode_early = cascode[0,cut]
set source_plot = $curplot
setplot new
let time = {$source_plot}.time_early
setscale time
let vs_early = {$source_plot}.vs_early
let vg_early = {$source_plot}.vg_early
let vd_early = {$source_plot}.vd_early
let idp_early = {$source_plot}.idp_early
let idn_early = {$source_plot}.idn_early
let ipa_early = {$source_plot}.ipa_early
let gate_early = {$source_plot}.gate_early
let bias_early = {$source_plot}.bias_early
let cascode_early = {$source_plot}.cascode_early
wrdata stage_rf_early.txt vs_early vg_early vd_early idp_early idn_early ipa_early gate_early bias_early cascode_early
.endc
.end
