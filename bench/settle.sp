boota settling in a gain-of-2 capacitive amplifier, 10 MHz master clock
.include boota_open.spice
.include nodeset_open.spice
.include stage_switch.spice
.include servo.spice
.include stage_load.spice
* with the drawn core, source stepping alone lost the operating point at ss_1v62_m40; gmin stepping
* from 1e-11 S (far below the outputs' own conductance) finds it
.options reltol=1e-5 method=gear gmin=1e-11

* largest time step, halved once outside ci to show that the settling figure does not depend on it
.param tmax=0.5n
.csparam tmax={tmax}

vdd vdd 0 {vdd}
vcm vcm 0 0.8
vcmi cmi 0 1.2
vclk clkin 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clkin clk 100
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})

* source steps in each ph2: to -0.5 V then +0.5 V at the output, the reverse in the next period
vsrc vid 0 pwl(0 0 670n 0 671n 0.25 1060n 0.25 1061n -0.25 1600n -0.25 1601n 0
+ 2270n 0 2271n -0.25 2660n -0.25 2661n 0.25)
esp srcp_ideal cmi vol='0.5*v(vid)'
esn srcn_ideal cmi vol='-0.5*v(vid)'
rsp srcp_ideal srcp 1k
rsn srcn_ideal srcn 1k

* cm preset: the servo sets the refreshed charge through the operating point and holds no charge after it
vbnref vbnref 0 0.7
xservocm outp outn vcm vbnref 0 cmfb servo_cm

xdut vdd 0 sump sumn outp outn vcm clk rst_n cmfb vbn ph1 ph1_b ph2 ph2_b boota_open

* cs 2 pF and cf 1 pF per side from unit cells, top plates on the summing nodes
xcapp sumn srcp outp stage_caps
xcapn sump srcn outn stage_caps

* 2 pF next stage on each output
xloadp outp next_stage
xloadn outn next_stage

* ph1 reset: summing nodes to the input cm, outputs to zero differential
xrsp sump cmi ph1 ph1_b vdd 0 sum_tg
xrsn sumn cmi ph1 ph1_b vdd 0 sum_tg
xrout outp outn ph1 ph1_b vdd 0 out_tg

.control
* vbnref from a first operating point
op
let vbn_op = v(vbn)
alter vbnref dc = $&vbn_op

save v(outp) v(outn) v(vid) v(ph2) v(xdut.xcore.foldp) v(xdut.xcore.foldn) v(cmfb) v(vbn) i(vdd)
set maxstep = "$&tmax"
tran 0.1n 3060n 0 $maxstep
let vod = v(outp)-v(outn)
let vocm = 0.5*(v(outp)+v(outn))
meas tran vocm_v find vocm at=3049n
set wr_singlescale
set wr_vecnames
wrdata settle.dat vod v(vid) v(ph2) v(xdut.xcore.foldp) v(xdut.xcore.foldn)
.endc
.end
