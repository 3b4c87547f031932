boota input offset, output servo at zero differential, sequencer held in reset
.include boota_open.spice
.include nodeset_open.spice
* the default solver: klu, 1.6 times as fast on the extracted core, lost the schematic's operating point at some
* corners and samples (every stepping failed, design notes)

vdd vdd 0 {vdd}
vcm vcm 0 0.8
vclk clk 0 0
vrst rst_n 0 0
vcmi cmi 0 1.2

* differential input with the output servo, which acts only at dc
vac ac 0 dc 0 ac 1
einp inp cmi vol='0.5*v(corr) + 0.5*v(ac)'
einn inn cmi vol='-0.5*v(corr) - 0.5*v(ac)'
vtarget target 0 0
eservo servo 0 vol='-2000*(v(outp)-v(outn)-v(target))'
lservo servo corr 1e12
cservo corr 0 1

* cm servo: output cm minus the cmfb node held at vcm minus vbn, the charge the refresh leaves on cs
* the servo reads vbn through vbnref, set from a first operating point: tied to the live vbn node, it stops gmin stepping
vbnref vbnref 0 0.7
ecm cmset 0 vol='0.5*(v(outp)+v(outn)) - v(vcm) + v(vbnref)'
lcm cmset cmfb 1e12

xdut vdd 0 inp inn outp outn vcm clk rst_n cmfb vbn ph1 ph1_b ph2 ph2_b boota_open

* next stage on each output: 2 pF, then cf in series with cs
xclp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xclp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfp outp fbp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsp1 fbp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsp2 fbp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcln1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcln2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfn outn fbn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn1 fbn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn2 fbn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rfbp fbp 0 1e12
rfbn fbn 0 1e12

.control
* vbnref from a first operating point
op
let vbn_op = v(vbn)
alter vbnref dc = $&vbn_op

op
let vos_mv = -1000*v(corr)
let vocm = 0.5*(v(outp)+v(outn))
echo "vocm_v = $&vocm"
echo "vos_mv = $&vos_mv"
.endc
.end
