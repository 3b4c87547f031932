boota open-loop ac, sequencer held in reset
.include boota_open.spice
.include nodeset_open.spice
.include servo.spice
.include stage_load.spice

vdd vdd 0 {vdd}
vcm vcm 0 0.8
vclk clk 0 0
vrst rst_n 0 0
.param vicm=1.2
vcmi cmi 0 {vicm}

* differential input with the output servo, which acts only at dc
vac ac 0 dc 0 ac 1
einp inp cmi vol='0.5*v(corr) + 0.5*v(ac)'
einn inn cmi vol='-0.5*v(corr) - 0.5*v(ac)'
xservo outp outn 0 corr servo_dm

* cm servo
vbnref vbnref 0 0.7
xservocm outp outn vcm vbnref 0 cmfb servo_cm

xdut vdd 0 inp inn outp outn vcm clk rst_n cmfb vbn ph1 ph1_b ph2 ph2_b boota_open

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
ac dec 20 1 3e9
let gain = (v(outp)-v(outn))/v(ac)
let gdb = db(gain)
let gph = 180/pi*cph(gain)
meas ac gain_db find gdb at=10
meas ac ugb when gdb=0
meas ac phase_ugb find gph at=ugb
let ugb_mhz = ugb/1e6
let pm_deg = 180 + phase_ugb
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
set wr_singlescale
set wr_vecnames
wrdata ac.dat gdb gph
.endc
.end
