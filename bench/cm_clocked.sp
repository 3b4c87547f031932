boota output common mode under the clocked cmfb, residue stage at 40 MHz with a fixed input for 30 periods
.include boota_open.spice
.include nodeset_open.spice
.include stage_switch.spice
* the default solver: klu, 1.6 times as fast on the extracted core, lost the schematic's operating point at some
* corners and samples (every stepping failed, design notes)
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
* the servo reads vbn through vbnref, set from a first operating point: tied to the live vbn node, it stops gmin stepping
vbnref vbnref 0 0.7
ecm cmset 0 vol='0.5*(v(outp)+v(outn)) - v(vcm) + v(vbnref)'
lcm cmset cmfb 1e12

xdut vdd 0 sump sumn outp outn vcm clk rst_n cmfb vbn ph1 ph1_b ph2 ph2_b boota_open

* cs 2 pF and cf 1 pF per side
xcsp1 sumn botp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsp2 sumn botp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfp sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn1 sump botn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn2 sump botn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfn sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* next stage
xclp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xclp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcln1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcln2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ph1 sampling and reset
xsip srcp botp ph1_late ph1_b_late vdd 0 stage_tg wn=40 wp=80
xsin srcn botn ph1_late ph1_b_late vdd 0 stage_tg wn=40 wp=80
xrsp sump cmi ph1 ph1_b vdd 0 stage_tg wn=10 wp=40
xrsn sumn cmi ph1 ph1_b vdd 0 stage_tg wn=10 wp=40
xrout outp outn ph1 ph1_b vdd 0 stage_tg wn=40 wp=40

* bottom-plate sampling gates open after the summing-node reset
xdly1 ph1 0 0 vdd vdd ph1_dly sky130_fd_sc_hd__dlygate4sd3_1
xdrv1 ph1_dly 0 0 vdd vdd ph1_late sky130_fd_sc_hd__buf_2
xdly2 ph1_b 0 0 vdd vdd ph1_b_dly sky130_fd_sc_hd__dlygate4sd3_1
xdrv2 ph1_b_dly 0 0 vdd vdd ph1_b_late sky130_fd_sc_hd__buf_2

* ph2 amplification
xjoin botp botn ph2 ph2_b vdd 0 stage_tg wn=10 wp=20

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
