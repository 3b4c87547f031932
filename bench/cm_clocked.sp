boota output common mode under the clocked cmfb, residue stage at 40 MHz with a fixed input for 30 periods
.include boota_open.spice
.include nodeset_open.spice
.include stage_switch.spice
.include servo.spice
.include stage_load.spice
* with the drawn core, source stepping alone lost the operating point at ss_1v62_m40; gmin stepping
* from 1e-11 S (far below the outputs' own conductance) finds it
.options reltol=1e-5 method=gear gmin=1e-11

vdd vdd 0 {vdd}
vcm vcm 0 0.8
vcmi cmi 0 1.2
vclk clkin 0 pulse(0 {vdd} 12.5n 1n 1n 11.5n 25n)
rclk clkin clk 100
vrst rst_n 0 pwl(0 0 5n 0 5.5n {vdd})

* 0.1 V differential input, 0.2 V at the output in ph2
vsrc vid 0 0.1
esp srcp_ideal cmi vol='0.5*v(vid)'
esn srcn_ideal cmi vol='-0.5*v(vid)'
rsp srcp_ideal srcp 1k
rsn srcn_ideal srcn 1k

* cm preset: the servo sets the refreshed charge through the operating point and holds no charge after it
vbnref vbnref 0 0.7
xservocm outp outn vcm vbnref 0 cmfb servo_cm

xdut vdd 0 sump sumn outp outn vcm clk rst_n cmfb vbn ph1 ph1_b ph2 ph2_b boota_open

* cs 2 pF and cf 1 pF per side
xcapp sumn botp outp stage_caps
xcapn sump botn outn stage_caps

* next stage
xloadp outp next_stage
xloadn outn next_stage

* ph1 sampling and reset
xsip srcp botp ph1_late ph1_b_late vdd 0 sample_tg
xsin srcn botn ph1_late ph1_b_late vdd 0 sample_tg
xrsp sump cmi ph1 ph1_b vdd 0 sum_tg
xrsn sumn cmi ph1 ph1_b vdd 0 sum_tg
xrout outp outn ph1 ph1_b vdd 0 out_tg

* sampling gates open late
xlate ph1 ph1_late vdd 0 late_phase
xlate_b ph1_b ph1_b_late vdd 0 late_phase

* ph2 amplification
xjoin botp botn ph2 ph2_b vdd 0 join_tg

.control
* vbnref from a first operating point
op
let vbn_op = v(vbn)
alter vbnref dc = $&vbn_op

save v(outp) v(outn)
tran 0.1n 11970n 0 0.5n
let vocm = 0.5*(v(outp)+v(outn))

* output cm at the end of every ph2, 0.5 ns before master edge 15 of each period
let periods = 30
let ends = vector(periods)
let k = 0
while k < periods
  let at_end = 362e-9 + 400e-9*k
  let period = k + 1
  meas tran vocm_ph2_$&period find vocm at=$&at_end
  let ends[k] = vocm_ph2_$&period
  let k = k + 1
end

let vocm_first_v = ends[0]
let vocm_settled_v = ends[periods - 1]
let vocm_last_step_mv = 1000*(ends[periods - 1] - ends[periods - 2])
echo "vocm_first_v = $&vocm_first_v"
echo "vocm_settled_v = $&vocm_settled_v"
echo "vocm_last_step_mv = $&vocm_last_step_mv"

* the first point holds the servo's preset, the level the open-loop decks measure at
let vocm_servo_v = vocm[0]
let vocm_shift_mv = 1000*(vocm_settled_v - vocm_servo_v)
echo "vocm_servo_v = $&vocm_servo_v"
echo "vocm_shift_mv = $&vocm_shift_mv"
.endc
.end
