boota booster loop gains, each broken between a booster output and its cascode gate by double injection
.include ../spice/boota_core.spice
.include nodeset_core.spice
.include servo.spice
.include stage_load.spice
.nodeset v(cmfb)=0.69 v(x_np)=0.93 v(y_np)=0.93 v(x_nn)=0.93 v(y_nn)=0.93
+ v(x_pp)={vdd-1.09} v(y_pp)={vdd-1.09} v(x_pn)={vdd-1.09} v(y_pn)={vdd-1.09}

vdd vdd 0 {vdd}
vcm vcm 0 0.8
vclk clk 0 0
vrst rst_n 0 0
vcmi cmi 0 1.2

* differential input held by the output servo, which acts only at dc, and the main loop's ac drive
vac ac 0 dc 0 ac 0
einp inp cmi vol='0.5*v(corr) + 0.5*v(ac)'
einn inn cmi vol='-0.5*v(corr) - 0.5*v(ac)'
xservo outp outn 0 corr servo_dm

* cm servo on the sensing side, as in the ac testbench
vbnref vbnref 0 0.7
xservocm outp outn vcm vbnref 0 cmfb servo_cm

* middlebrook injection at each booster: vinj from the booster output to the cascode gate
vinj_np x_np y_np dc 0 ac 0
iinj_np 0 x_np dc 0 ac 0
vinj_nn x_nn y_nn dc 0 ac 0
iinj_nn 0 x_nn dc 0 ac 0
vinj_pp x_pp y_pp dc 0 ac 0
iinj_pp 0 x_pp dc 0 ac 0
vinj_pn x_pn y_pn dc 0 ac 0
iinj_pn 0 x_pn dc 0 ac 0

xcore vdd 0 inp inn outp outn vcm cmfb cmfb vbn vbp vcn vcp vrefn vrefp
+ ph1 ph1_b ph2 ph2_b y_np x_np y_nn x_nn y_pp x_pp y_pn x_pn boota_core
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

* n booster, outp side
alter vinj_np acmag=1
alter iinj_np acmag=0
ac dec 20 1e3 3e9
let tv = -v(y_np)/v(x_np)
set tvplot = $curplot
alter vinj_np acmag=0
alter iinj_np acmag=1
ac dec 20 1e3 3e9
alter iinj_np acmag=0
let ti = i(vinj_np)/(1 - i(vinj_np))
let loop = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugb_np when loop_db=0
meas ac phase_np find loop_ph at=ugb_np
let pm_np_deg = 180 + phase_np
let ugb_np_mhz = ugb_np/1e6
echo "pm_np_deg = $&pm_np_deg"
echo "ugb_np_mhz = $&ugb_np_mhz"
set margin_np = $&pm_np_deg
set crossing_np = $&ugb_np_mhz

* n booster, outn side
alter vinj_nn acmag=1
alter iinj_nn acmag=0
ac dec 20 1e3 3e9
let tv = -v(y_nn)/v(x_nn)
set tvplot = $curplot
alter vinj_nn acmag=0
alter iinj_nn acmag=1
ac dec 20 1e3 3e9
alter iinj_nn acmag=0
let ti = i(vinj_nn)/(1 - i(vinj_nn))
let loop = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugb_nn when loop_db=0
meas ac phase_nn find loop_ph at=ugb_nn
let pm_nn_deg = 180 + phase_nn
let ugb_nn_mhz = ugb_nn/1e6
echo "pm_nn_deg = $&pm_nn_deg"
echo "ugb_nn_mhz = $&ugb_nn_mhz"
set margin_nn = $&pm_nn_deg
set crossing_nn = $&ugb_nn_mhz

* p booster, outp side
alter vinj_pp acmag=1
alter iinj_pp acmag=0
ac dec 20 1e3 3e9
let tv = -v(y_pp)/v(x_pp)
set tvplot = $curplot
alter vinj_pp acmag=0
alter iinj_pp acmag=1
ac dec 20 1e3 3e9
alter iinj_pp acmag=0
let ti = i(vinj_pp)/(1 - i(vinj_pp))
let loop = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugb_pp when loop_db=0
meas ac phase_pp find loop_ph at=ugb_pp
let pm_pp_deg = 180 + phase_pp
let ugb_pp_mhz = ugb_pp/1e6
echo "pm_pp_deg = $&pm_pp_deg"
echo "ugb_pp_mhz = $&ugb_pp_mhz"
set margin_pp = $&pm_pp_deg
set crossing_pp = $&ugb_pp_mhz

* p booster, outn side
alter vinj_pn acmag=1
alter iinj_pn acmag=0
ac dec 20 1e3 3e9
let tv = -v(y_pn)/v(x_pn)
set tvplot = $curplot
alter vinj_pn acmag=0
alter iinj_pn acmag=1
ac dec 20 1e3 3e9
alter iinj_pn acmag=0
let ti = i(vinj_pn)/(1 - i(vinj_pn))
let loop = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugb_pn when loop_db=0
meas ac phase_pn find loop_ph at=ugb_pn
let pm_pn_deg = 180 + phase_pn
let ugb_pn_mhz = ugb_pn/1e6
echo "pm_pn_deg = $&pm_pn_deg"
echo "ugb_pn_mhz = $&ugb_pn_mhz"
set margin_pn = $&pm_pn_deg
set crossing_pn = $&ugb_pn_mhz

let pm_deg = $margin_np
let ugb_mhz = $crossing_np
if $margin_nn < pm_deg
  let pm_deg = $margin_nn
  let ugb_mhz = $crossing_nn
end
if $margin_pp < pm_deg
  let pm_deg = $margin_pp
  let ugb_mhz = $crossing_pp
end
if $margin_pn < pm_deg
  let pm_deg = $margin_pn
  let ugb_mhz = $crossing_pn
end
echo "pm_deg = $&pm_deg"
echo "ugb_mhz = $&ugb_mhz"

* main loop with every booster loop closed; its closed-loop bandwidth takes the feedback factor as
* cf over cf plus cs, 1/3, which leaves out the input pair's capacitance, so the ratio below errs low
alter vac acmag=1
ac dec 20 1e3 3e9
let main_db = db((v(outp)-v(outn))/v(ac))
meas ac ugb_main when main_db=0
let closed_loop_mhz = ugb_main/3e6
let booster_least_mhz = $crossing_np
if $crossing_nn < booster_least_mhz
  let booster_least_mhz = $crossing_nn
end
if $crossing_pp < booster_least_mhz
  let booster_least_mhz = $crossing_pp
end
if $crossing_pn < booster_least_mhz
  let booster_least_mhz = $crossing_pn
end
let ugb_ratio = booster_least_mhz/closed_loop_mhz
echo "closed_loop_mhz = $&closed_loop_mhz"
echo "booster_least_mhz = $&booster_least_mhz"
echo "ugb_ratio = $&ugb_ratio"
.endc
.end
