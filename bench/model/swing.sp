boota model fit: small-signal gain at differential output levels across the swing
.include boota_open.spice
.include ../nodeset_open.spice
.include ../servo.spice
.include ../stage_load.spice

vdd vdd 0 {vdd}
vcm vcm 0 0.8
vclk clk 0 0
vrst rst_n 0 0
vcmi cmi 0 1.2

vac ac 0 dc 0 ac 1
einp inp cmi vol='0.5*v(corr) + 0.5*v(ac)'
einn inn cmi vol='-0.5*v(corr) - 0.5*v(ac)'
vtarget target 0 0
xservo outp outn target corr servo_dm

vbnref vbnref 0 0.7
xservocm outp outn vcm vbnref 0 cmfb servo_cm

xdut vdd 0 inp inn outp outn vcm clk rst_n cmfb vbn ph1 ph1_b ph2 ph2_b boota_open

* as bench/swing.sp: gmin stepping needs 1e-11 S at some levels
.options gmin=1e-11

xloadp outp next_stage
xloadn outn next_stage
xfeedp outp feedback_load
xfeedn outn feedback_load

.control
let gains = vector(7)
let levels = vector(7)
let index = 0

* vbnref from a first operating point
op
let vbn_op = v(vbn)
alter vbnref dc = $&vbn_op
destroy

foreach level -0.7 -0.5 -0.25 0 0.25 0.5 0.7
  alter vtarget dc=$level
  ac lin 1 10 10
  let gains[index] = real((v(outp)-v(outn))/v(ac))
  let levels[index] = $level
  let index = index + 1
  destroy
end
setplot new
let level = const.levels
let gain = const.gains
setscale level
set wr_singlescale
set wr_vecnames
wrdata swing.dat gain
.endc
.end
