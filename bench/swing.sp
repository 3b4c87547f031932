boota gain over the differential output swing, sequencer held in reset
.include boota_open.spice
.include nodeset_open.spice
.include servo.spice
.include stage_load.spice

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
xservo outp outn target corr servo_dm

* cm servo
vbnref vbnref 0 0.7
* cm_shift moves the held common mode, to try the level that the clocked cmfb settles at
.param cm_shift=0
vshift shift 0 {cm_shift}
xservocm outp outn vcm vbnref shift cmfb servo_cm

xdut vdd 0 inp inn outp outn vcm clk rst_n cmfb vbn ph1 ph1_b ph2 ph2_b boota_open

* some mismatch samples at ff, 1.62 V, -40 C lose the operating point of one swing level with the default gmin;
* 1e-11 S on each junction lets gmin stepping converge and is far below the outputs' own conductance
.options gmin=1e-11

* next stage on each output: 2 pF, then cf in series with cs
xloadp outp next_stage
xloadn outn next_stage
xfeedp outp feedback_load
xfeedn outn feedback_load

.control
* results live in the constant plot, which every later plot can read
let gains = vector(7)
let levels = vector(7)
let index = 0

* vbnref from a first operating point
op
let vbn_op = v(vbn)
alter vbnref dc = $&vbn_op
destroy

foreach level 0 0.35 -0.35 0.5 -0.5 0.7 -0.7
  alter vtarget dc=$level
  * the ac analysis finds its own operating point, so a separate op runs only where vocm is read
  if $level = 0
    op
    let vocm = 0.5*(v(outp)+v(outn))
    echo "vocm_v = $&vocm"
    destroy
  end
  ac lin 1 10 10
  let gain = db((v(outp)-v(outn))/v(ac))
  let gains[index] = gain
  let levels[index] = $level
  let index = index + 1
  destroy
end
let gain_min_db = vecmin(gains)
print levels gains
echo "gain_min_db = $&gain_min_db"
setscale levels
set wr_singlescale
set wr_vecnames
wrdata swing.dat gains
.endc
.end
