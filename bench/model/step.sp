boota model fit: slew of the gain-of-2 stage held in its amplifying phase, on a 1.4 V output step
.include boota_open.spice
.include ../nodeset_open.spice
.include ../stage_switch.spice
.include ../servo.spice
.include ../stage_load.spice
.options reltol=1e-5 method=gear gmin=1e-11

vdd vdd 0 {vdd}
vcm vcm 0 0.8
vclk clk 0 0
vrst rst_n 0 0
vcmi cmi 0 1.2

* to +0.7 V at the output, then a step to -0.7 V, which drives the input pair far past its linear range
vsrc vid 0 pwl(0 0 5n 0 6n -0.35 100n -0.35 101n 0.35)
esp srcp_ideal cmi vol='0.5*v(vid)'
esn srcn_ideal cmi vol='-0.5*v(vid)'
rsp srcp_ideal srcp 1k
rsn srcn_ideal srcn 1k

vbnref vbnref 0 0.7
xservocm outp outn vcm vbnref 0 cmfb servo_cm

* ph2 state: the core's cmfb refreshing, the stage's reset gates open
vlow low 0 0
vhigh high 0 {vdd}
xdut vdd 0 sump sumn outp outn vcm clk rst_n cmfb vbn ph1 ph1_b ph2 ph2_b low high high low boota_open_held

xcapp sumn srcp outp stage_caps
xcapn sump srcn outn stage_caps
xloadp outp next_stage
xloadn outn next_stage

xrsp sump cmi low high vdd 0 sum_tg
xrsn sumn cmi low high vdd 0 sum_tg
xrout outp outn low high vdd 0 out_tg

* the summing nodes float in ph2; 1 GOhm from each to the input cm and from the output, shifted by
* the cm difference, hold them at the reset level and close the loop at dc, far below the fitted band
.param cm_step=0.4
efbp outp_shift 0 vol='v(outp) + {cm_step}'
efbn outn_shift 0 vol='v(outn) + {cm_step}'
rdcp sump cmi 1e9
rdcn sumn cmi 1e9
rfbp sump outn_shift 1e9
rfbn sumn outp_shift 1e9

.control
* vbnref from a first operating point
op
let vbn_op = v(vbn)
alter vbnref dc = $&vbn_op

save v(outp) v(outn) v(vid)
tran 0.05n 160n 0 0.1n
let vod = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata step.dat vod v(vid)
.endc
.end
