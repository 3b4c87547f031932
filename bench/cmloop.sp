boota common-mode loop gain, broken between cmfb_out and cmfb_in by double injection
.include ../spice/boota_core.spice
.include nodeset_core.spice
.include servo.spice
.include stage_load.spice
.nodeset v(cmfb_out)=0.69 v(cmfb_in)=0.69 v(bnp)=0.93 v(bnn)=0.93 v(bpp)={vdd-1.09} v(bpn)={vdd-1.09}

vdd vdd 0 {vdd}
vcm vcm 0 0.8
vclk clk 0 0
vrst rst_n 0 0
vcmi cmi 0 1.2

* differential input held by the output servo, which acts only at dc
einp inp cmi vol='0.5*v(corr)'
einn inn cmi vol='-0.5*v(corr)'
xservo outp outn 0 corr servo_dm

* cm servo on the sensing side, as in the ac testbench
vbnref vbnref 0 0.7
xservocm outp outn vcm vbnref 0 cmfb_out servo_cm

* middlebrook injection: vinj from the returning side (cmfb_out) to the driven side (cmfb_in)
vinj cmfb_in cmfb_out dc 0 ac 0
iinj 0 cmfb_in dc 0 ac 0

xcore vdd 0 inp inn outp outn vcm cmfb_out cmfb_in vbn vbp vcn vcp vrefn vrefp
+ ph1 ph1_b ph2 ph2_b bnp bnp bnn bnn bpp bpp bpn bpn boota_core
xbias vdd 0 vbn vbp vcn vcp vrefn vrefp boota_bias
xseq vdd 0 clk rst_n ph1 ph1_b ph2 ph2_b boota_sequencer

* next stage on each output: 2 pF, then cf in series with cs
xloadp outp next_stage
xloadn outn next_stage
xfeedp outp feedback_load
xfeedn outn feedback_load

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
