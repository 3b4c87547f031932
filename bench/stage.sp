boota residue stage of gain 2 clocked at 40 MHz, sampling in ph1 and amplifying with the cs plates joined in ph2
.include boota_open.spice
.include nodeset_open.spice
.include stage_switch.spice
.include servo.spice
.include stage_load.spice
* with the drawn core, source stepping alone lost the operating point at ss_1v62_m40; gmin stepping
* from 1e-11 S (far below the outputs' own conductance) finds it
.options reltol=1e-5 method=gear gmin=1e-11

vdd vdd 0 {vdd}
vcm vcm 0 0.8
vcmi cmi 0 1.2
vclk clkin 0 pulse(0 {vdd} 12.5n 1n 1n 11.5n 25n)
rclk clkin clk 100
vrst rst_n 0 pwl(0 0 5n 0 5.5n {vdd})

* input alternates between +0.35 V and -0.35 V differential, so the outputs cover the 1.4 Vpp swing,
* changing while the sampling switches are open
vsrc vid 0 pwl(0 0.35 250n 0.35 255n -0.35 650n -0.35 655n 0.35 1050n 0.35 1055n -0.35)
esp srcp_ideal cmi vol='0.5*v(vid)'
esn srcn_ideal cmi vol='-0.5*v(vid)'
rsp srcp_ideal srcp 1k
rsn srcn_ideal srcn 1k

* cm preset: the servo sets the refreshed charge through the operating point and holds no charge after it
vbnref vbnref 0 0.7
xservocm outp outn vcm vbnref 0 cmfb servo_cm

xdut vdd 0 sump sumn outp outn vcm clk rst_n cmfb vbn ph1 ph1_b ph2 ph2_b boota_open

* cs 2 pF and cf 1 pF per side from unit cells, top plates on the summing nodes
xcapp sumn botp outp stage_caps
xcapn sump botn outn stage_caps

* 2 pF next stage on each output
xloadp outp next_stage
xloadn outn next_stage

* ph1: sample the input, reset the summing nodes and the outputs
xsip srcp botp ph1_late ph1_b_late vdd 0 sample_tg
xsin srcn botn ph1_late ph1_b_late vdd 0 sample_tg
xrsp sump cmi ph1 ph1_b vdd 0 sum_tg
xrsn sumn cmi ph1 ph1_b vdd 0 sum_tg
xrout outp outn ph1 ph1_b vdd 0 out_tg

* sampling gates open late
xlate ph1 ph1_late vdd 0 late_phase
xlate_b ph1_b ph1_b_late vdd 0 late_phase

* ph2: join the cs bottom plates
xjoin botp botn ph2 ph2_b vdd 0 join_tg

.control
* vbnref from a first operating point
op
let vbn_op = v(vbn)
alter vbnref dc = $&vbn_op

save v(outp) v(outn) v(ph2) i(vdd)
tran 0.1n 1570n 0 0.5n
let vod = v(outp)-v(outn)
let vocm = 0.5*(v(outp)+v(outn))
let idd = -i(vdd)

* end of each ph2: edges 15, 31, 47 and 63 of the master clock
meas tran vod1 find vod at=362n
meas tran vod2 find vod at=762n
meas tran vod3 find vod at=1162n
meas tran vod4 find vod at=1562n
meas tran vocm_v find vocm at=1162n
meas tran idd_avg avg idd from=762.5n to=1162.5n
let gain23 = (vod3 - vod2)/0.7
let gain34 = (vod3 - vod4)/0.7
let error23 = 100*abs(gain23/2 - 1)
let error34 = 100*abs(gain34/2 - 1)
let gain_error_pct = error23
if error34 > error23
  let gain_error_pct = error34
end
let idd_ma = 1000*idd_avg
echo "gain23 = $&gain23"
echo "gain34 = $&gain34"
echo "gain_error_pct = $&gain_error_pct"
echo "idd_ma = $&idd_ma"
.endc
.end
