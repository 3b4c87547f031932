boota output common mode after reset release with an unrefreshed cmfb, residue stage at 40 MHz for 45 periods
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
vrst rst_n 0 pwl(0 0 1000n 0 1000.5n {vdd})

vsrc vid 0 0.1
esp srcp_ideal cmi vol='0.5*v(vid)'
esn srcn_ideal cmi vol='-0.5*v(vid)'
rsp srcp_ideal srcp 1k
rsn srcn_ideal srcn 1k

* cm preset: the servo leaves cs and cr with v(preset) more than the refreshed charge (output cm minus cmfb),
* so the output cm starts about that far from where the refresh takes it, and holds no charge after the operating point
vbnref vbnref 0 0.7
vpreset preset 0 0
xservocm outp outn vcm vbnref preset cmfb servo_cm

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

* the preset is applied only after the first operating point, where source stepping failed with it and fell back to a transient one
alter vpreset dc = -0.45

save v(outp) v(outn)
tran 0.1n 18970n 0 0.5n
let vocm = 0.5*(v(outp)+v(outn))

* output cm held in reset
meas tran vocm_reset_v find vocm at=990n

* end of every ph2 after release, 0.5 ns before the 15th master edge of each period
let periods = 45
let ends = vector(periods)
let k = 0
while k < periods
  let at_end = 1362e-9 + 400e-9*k
  let period = k + 1
  meas tran vocm_ph2_$&period find vocm at=$&at_end
  let ends[k] = vocm_ph2_$&period
  let k = k + 1
end

* first period from which every later one stays within 1 mV of the last
let vocm_final_v = ends[periods - 1]
let periods_to_1mv = 1
let k = periods - 1
while k >= 0
  if abs(ends[k] - vocm_final_v) >= 1e-3
    let periods_to_1mv = k + 2
    break
  end
  let k = k - 1
end

let vocm_error_5_mv = 1000*(ends[4] - vocm_final_v)
let vocm_preset_error_mv = 1000*(vocm_reset_v - vocm_final_v)
echo "vocm_final_v = $&vocm_final_v"
echo "vocm_preset_error_mv = $&vocm_preset_error_mv"
echo "vocm_error_5_mv = $&vocm_error_5_mv"
echo "periods_to_1mv = $&periods_to_1mv"
.endc
.end
