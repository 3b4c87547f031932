boota_core open-loop dc gain, bias from a plain copy of the bias netlist, phases at their reset levels
.include ../build/netlist/boota_bias_plain.spice
.include servo.spice
.include stage_load.spice
.nodeset v(vbn)=0.69 v(vbp)={vdd-1.07} v(vcn)=0.98 v(vcp)={vdd-1.01}
+ v(vrefn)=0.2 v(vrefp)={vdd-0.26} v(xbias.kick)=0
+ v(outp)=0.8 v(outn)=0.8 v(cmfb)=0.7 v(bnp)=0.93 v(bnn)=0.93 v(bpp)={vdd-0.95} v(bpn)={vdd-0.95}

vdd vdd 0 {vdd}
vcm vcm 0 0.8
vcmi cmi 0 1.2

* reset levels: ph1 high, ph2 low
vph1 ph1 0 {vdd}
vph1b ph1_b 0 0
vph2 ph2 0 0
vph2b ph2_b 0 {vdd}

* differential input with the output servo, which acts only at dc
vac ac 0 dc 0 ac 1
einp inp cmi vol='0.5*v(corr) + 0.5*v(ac)'
einn inn cmi vol='-0.5*v(corr) - 0.5*v(ac)'
xservo outp outn 0 corr servo_dm

* cm servo as in the ac testbench, reading vbn through vbnref
vbnref vbnref 0 0.7
xservocm outp outn vcm vbnref 0 cmfb servo_cm

xcore vdd 0 inp inn outp outn vcm cmfb cmfb vbn vbp vcn vcp vrefn vrefp
+ ph1 ph1_b ph2 ph2_b bnp bnp bnn bnn bpp bpp bpn bpn boota_core
xbias vdd 0 vbn vbp vcn vcp vrefn vrefp boota_bias_plain

* next stage on each output: 2 pF, then cf in series with cs
xloadp outp next_stage
xloadn outn next_stage
xfeedp outp feedback_load
xfeedn outn feedback_load

.control
op
let vbn_op = v(vbn)
alter vbnref dc = $&vbn_op

op
let vocm = 0.5*(v(outp)+v(outn))
echo "vocm_v = $&vocm"
ac dec 20 1 1e3
let gain = db((v(outp)-v(outn))/v(ac))
meas ac gain_db find gain at=10
.endc
.end
