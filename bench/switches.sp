boota switch on-resistance from 0.3 V to 1.4 V, with each rc against its phase
.include stage_switch.spice

vdd vdd 0 {vdd}
von on 0 {vdd}
voff on_b 0 0
vlevel level 0 0.3

* the cmfb gates copy their sizes from boota_cmfb (nfet and pfet 4/0.15)
xcmfb level cmfb_b on on_b vdd 0 stage_tg wn=4 wp=4
vdcmfb cmfb_b level 1m
xsample level sample_b on on_b vdd 0 sample_tg
vdsample sample_b level 1m
xsum level sum_b on on_b vdd 0 sum_tg
vdsum sum_b level 1m
xout level out_b on on_b vdd 0 out_tg
vdout out_b level 1m

.control
dc vlevel 0.3 1.4 0.025
* capacitance each switch charges, and the 150 ns sampling phase at 40 MHz
let r_cmfb = 1m/abs(i(vdcmfb))
let r_sample = 1m/abs(i(vdsample))
let r_sum = 1m/abs(i(vdsum))
let r_out = 1m/abs(i(vdout))
let share_cmfb = r_cmfb*50f/150n
let share_sample = r_sample*2p/150n
let share_sum = r_sum*3.8p/150n
let share_out = r_out*1.8p/150n
print v(level) r_cmfb r_sample r_sum r_out
print v(level) share_cmfb share_sample share_sum share_out
let worst_cmfb = vecmax(share_cmfb)
let worst_sample = vecmax(share_sample)
let worst_sum = vecmax(share_sum)
let worst_out = vecmax(share_out)
let ron_cmfb_kohm = vecmax(r_cmfb)/1k
let ron_sample_kohm = vecmax(r_sample)/1k
let ron_sum_kohm = vecmax(r_sum)/1k
let ron_out_kohm = vecmax(r_out)/1k
echo "ron_cmfb_kohm = $&ron_cmfb_kohm"
echo "ron_sample_kohm = $&ron_sample_kohm"
echo "ron_sum_kohm = $&ron_sum_kohm"
echo "ron_out_kohm = $&ron_out_kohm"
echo "rc_share_cmfb = $&worst_cmfb"
echo "rc_share_sample = $&worst_sample"
echo "rc_share_sum = $&worst_sum"
echo "rc_share_out = $&worst_out"

* the sampling gates see only the stage's inputs, 1.2 V plus or minus 0.175 V
let sample_inputs = share_sample*(v(level) ge 1.02)
let worst_sample_inputs = vecmax(sample_inputs)
echo "rc_share_sample_inputs = $&worst_sample_inputs"
.endc
.end
