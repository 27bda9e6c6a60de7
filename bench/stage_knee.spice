stage knee: drain voltage a side at 32 mA with the gates at 1.2 V and vcas at 1.5 V

* gate and cascode bias behind 50 ohm
vg g 0 1.2
rgp g gp 50
rgn g gn 50
vc c 0 1.5
rc c vcas 50

* 32 mA into each drain from a source of 1 Mohm
idp 0 dp dc 32m
rdp dp 0 1meg
idn 0 dn dc 32m
rdn dn 0 1meg

xs gp gn dp dn vcas 0 stage

.control
set num_threads=1
op
let knee_p = v(dp)
let knee_n = v(dn)
if (knee_p > 0) & (knee_p < 1.5) & (knee_n > 0) & (knee_n < 1.5)
  let knee = max(knee_p, knee_n)
  let knee_p_mv = knee_p * 1e3
  let knee_n_mv = knee_n * 1e3
  echo "knee_v = $&knee"
  echo "knee_p_mv = $&knee_p_mv"
  echo "knee_n_mv = $&knee_n_mv"
end
.endc
.end
