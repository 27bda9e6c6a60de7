* 50 ohm differential source, two 25 ohm legs in antiphase; the deck sets pav_dbm and tone_delay
.param amp={sqrt(8*50*1e-3*10**(pav_dbm/10))}
vsp sp 0 dc 0 sin(0 {amp/2} 900meg {tone_delay})
vsn sn 0 dc 0 sin(0 {-amp/2} 900meg {tone_delay})
rsp sp rfip 25
rsn sn rfin 25
