* supplies through package resistance
vpa vpa_s 0 {vpa}
rpa vpa_s vpa 0.1
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.1
