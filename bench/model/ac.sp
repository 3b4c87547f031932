boota model fit: the gain-of-2 stage of bench/settle.sp held in its amplifying phase, small signal
.include boota_open.spice
.include ../nodeset_open.spice
.include ../stage_switch.spice
.include ../servo.spice
.include ../stage_load.spice

vdd vdd 0 {vdd}
vcm vcm 0 0.8
vclk clk 0 0
vrst rst_n 0 0
vcmi cmi 0 1.2

vsrc vid 0 dc 0 ac 1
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

* one unit capacitor on its own source, for cf at this corner
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
* vbnref from a first operating point
op
let vbn_op = v(vbn)
alter vbnref dc = $&vbn_op

op
let vsum = 0.5*(v(sump)+v(sumn))
let vx_dc = v(sump)-v(sumn)
let vo_dc = v(outp)-v(outn)
echo "vsum_v = $&vsum"
echo "vx_dc_v = $&vx_dc"
echo "vo_dc_v = $&vo_dc"
ac dec 40 1e3 3e9
let vo = v(outp)-v(outn)
let vx = v(sump)-v(sumn)
let vb = v(srcp)-v(srcn)
let iunit = -i(vunit)
set wr_singlescale
set wr_vecnames
wrdata ac.dat real(vo) imag(vo) real(vx) imag(vx) real(vb) imag(vb) real(iunit) imag(iunit)
.endc
.end
