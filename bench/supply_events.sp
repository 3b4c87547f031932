boota bias start-up on a 1 ms supply ramp, then recovery from a dip to 0.6 V, clock held
.include ../spice/boota.spice

* ramp to vdd in 1 ms, dip to 0.6 V at 1.1 ms for 5 us with 1 us edges, back at 1.107 ms
vdd vdd 0 pwl(0 0 1m {vdd} 1.1m {vdd} 1.101m 0.6 1.106m 0.6 1.107m {vdd})
vcm vcm 0 0.8
vclk clk 0 0
vrst rst_n 0 0
vinp inp 0 1.2
vinn inn 0 1.2

xdut vdd 0 inp inn outp outn vcm clk rst_n ph1 ph1_b ph2 ph2_b boota

.control
save @m.xdut.xbias.xmcore.msky130_fd_pr__nfet_01v8[id] v(vdd)
tran 50n 1.2m 0 50n uic
let core = @m.xdut.xbias.xmcore.msky130_fd_pr__nfet_01v8[id]
meas tran final find core at=1.099m
meas tran recovered find core at=1.2m

* start: the last time before the dip that the core current is more than 1% from its value at 1.099 ms
let away = (abs(core/final - 1) gt 0.01)*(time lt 1.1m)
let t_ramp_start_us = 1e6*vecmax(time*away)

* recovery: the last time after the dip's end that it is more than 1% from its value at 1.2 ms
let away_dip = (abs(core/recovered - 1) gt 0.01)*(time gt 1.107m)
let t_dip_recover_us = 1e6*(vecmax(time*away_dip) - 1.107m)
let dip_core_ua = 1e6*recovered
echo "t_ramp_start_us = $&t_ramp_start_us"
echo "t_dip_recover_us = $&t_dip_recover_us"
echo "core_ua = $&dip_core_ua"
.endc
.end
