boota common-mode loop gain, broken between cmfb_out and cmfb_in by double injection
.include ../spice/boota_core.spice
.include nodeset_core.spice
.nodeset v(cmfb_out)=0.69 v(cmfb_in)=0.69 v(bnp)=0.93 v(bnn)=0.93 v(bpp)={vdd-1.09} v(bpn)={vdd-1.09}
* the default solver: klu, 1.6 times as fast on the extracted core, lost the schematic's operating point at some
* corners and samples (every stepping failed, design notes)

vdd vdd 0 {vdd}
vcm vcm 0 0.8
vclk clk 0 0
vrst rst_n 0 0
vcmi cmi 0 1.2

* differential input held by the output servo, which acts only at dc
einp inp cmi vol='0.5*v(corr)'
einn inn cmi vol='-0.5*v(corr)'
eservo servo 0 vol='-2000*(v(outp)-v(outn))'
lservo servo corr 1e12
cservo corr 0 1

* cm servo on the sensing side, as in the ac testbench
* the servo reads vbn through vbnref, set from a first operating point: tied to the live vbn node, it stops gmin stepping
vbnref vbnref 0 0.7
ecm cmset 0 vol='0.5*(v(outp)+v(outn)) - v(vcm) + v(vbnref)'
lcm cmset cmfb_out 1e12

* middlebrook injection: vinj from the returning side (cmfb_out) to the driven side (cmfb_in)
vinj cmfb_in cmfb_out dc 0 ac 0
iinj 0 cmfb_in dc 0 ac 0

xcore vdd 0 inp inn outp outn vcm cmfb_out cmfb_in vbn vbp vcn vcp vrefn vrefp
+ ph1 ph1_b ph2 ph2_b bnp bnp bnn bnn bpp bpp bpn bpn boota_core
xbias vdd 0 vbn vbp vcn vcp vrefn vrefp boota_bias
xseq vdd 0 clk rst_n ph1 ph1_b ph2 ph2_b boota_sequencer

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
let vocm = 0.5*(v(outp)+v(outn))
echo "vocm_v = $&vocm"

* voltage injection
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 10 3e9
let tv = -v(cmfb_out)/v(cmfb_in)
set tvplot = $curplot

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 3e9
let ti = i(vinj)/(1 - i(vinj))
let loop = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=10
meas ac ugb when loop_db=0
meas ac phase_ugb find loop_ph at=ugb
let ugb_mhz = ugb/1e6
let pm_deg = 180 + phase_ugb
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
