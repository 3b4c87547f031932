boota model fit: settling in the gain-of-2 stage of bench/settle.sp, 10 MHz master clock
.include boota_open.spice
.include ../nodeset_open.spice
.include ../stage_switch.spice
.include ../servo.spice
.include ../stage_load.spice
.options reltol=1e-5 method=gear gmin=1e-11

vdd vdd 0 {vdd}
vcm vcm 0 0.8
vcmi cmi 0 1.2
vclk clkin 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clkin clk 100
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})

vsrc vid 0 pwl(0 0 670n 0 671n 0.25 1060n 0.25 1061n -0.25 1600n -0.25 1601n 0
+ 2270n 0 2271n -0.25 2660n -0.25 2661n 0.25)
esp srcp_ideal cmi vol='0.5*v(vid)'
esn srcn_ideal cmi vol='-0.5*v(vid)'
rsp srcp_ideal srcp 1k
rsn srcn_ideal srcn 1k

vbnref vbnref 0 0.7
xservocm outp outn vcm vbnref 0 cmfb servo_cm

xdut vdd 0 sump sumn outp outn vcm clk rst_n cmfb vbn ph1 ph1_b ph2 ph2_b boota_open

xcapp sumn srcp outp stage_caps
xcapn sump srcn outn stage_caps
xloadp outp next_stage
xloadn outn next_stage

xrsp sump cmi ph1 ph1_b vdd 0 sum_tg
xrsn sumn cmi ph1 ph1_b vdd 0 sum_tg
xrout outp outn ph1 ph1_b vdd 0 out_tg

.control
op
let vbn_op = v(vbn)
alter vbnref dc = $&vbn_op

save v(outp) v(outn) v(vid) v(ph2) v(xdut.xcore.foldp) v(xdut.xcore.foldn)
tran 0.1n 3060n 0 0.5n
let vod = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vod v(vid) v(ph2) v(xdut.xcore.foldp) v(xdut.xcore.foldn)
.endc
.end
