boota settling in a gain-of-2 capacitive amplifier, 10 MHz master clock
.include boota_open.spice
.include nodeset_open.spice
.include stage_switch.spice
* the default solver: klu, 1.6 times as fast on the extracted core, lost the schematic's operating point at some
* corners and samples (every stepping failed, design notes)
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
* the servo reads vbn through vbnref, set from a first operating point: tied to the live vbn node, it stops gmin stepping
vbnref vbnref 0 0.7
ecm cmset 0 vol='0.5*(v(outp)+v(outn)) - v(vcm) + v(vbnref)'
lcm cmset cmfb 1e12

xdut vdd 0 sump sumn outp outn vcm clk rst_n cmfb vbn ph1 ph1_b ph2 ph2_b boota_open

* cs 2 pF and cf 1 pF per side from unit cells, top plates on the summing nodes
xcsp1 sumn srcp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsp2 sumn srcp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfp sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn1 sump srcn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn2 sump srcn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfn sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* 2 pF next stage on each output
xclp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xclp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcln1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcln2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ph1 reset: summing nodes to the input cm, outputs to zero differential
xrsp sump cmi ph1 ph1_b vdd 0 stage_tg wn=10 wp=40
xrsn sumn cmi ph1 ph1_b vdd 0 stage_tg wn=10 wp=40
xrout outp outn ph1 ph1_b vdd 0 stage_tg wn=40 wp=40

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
