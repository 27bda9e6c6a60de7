stability factor of the amplifier, enabled with no rf
.param cm=0 auxmain=0

* supplies through package resistance
vpa vpa_s 0 {vpa}
rpa vpa_s vpa 0.1
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.1
ven en_s 0 {vdd}
ren en_s en 100

* port 1: differential through a near-ideal balun, or common mode
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
lbal1 p1 0 10u
lbal2 bp bn 10u
kbal lbal1 lbal2 0.99999
rbaldc bn 0 1meg
rdp bp rfip {1 + cm * 1e9}
rdn bn rfin {1 + cm * 1e9}
rcp p1 rfip {1e9 - cm * (1e9 - 1)}
rcn p1 rfin {1e9 - cm * (1e9 - 1)}

* port 2: the antenna
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* the auxiliary stage on its own bias, or on the main stage's
.include bench/harness.spice
xamp rfip rfin rfout vpa vdd 0 en en en vgm vga vgaux vcas vbd harness
rgx vga vgaux {1 + auxmain * 1e9}
rgm vgm vgaux {1e9 - auxmain * (1e9 - 1)}

.control
set num_threads=1
let mu_worst = 1e9
foreach case 0 1 2 3
  if $case = 1
    alterparam cm=1
  end
  if $case = 2
    alterparam cm=0
    alterparam auxmain=1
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
.endc
.end
