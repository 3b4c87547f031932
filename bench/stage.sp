boota residue stage of gain 2 clocked at 40 MHz, sampling in ph1 and amplifying with the cs plates joined in ph2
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

* input alternates between +0.35 V and -0.35 V differential, so the outputs cover the 1.4 Vpp swing,
* changing while the sampling switches are open
vsrc vid 0 pwl(0 0.35 250n 0.35 255n -0.35 650n -0.35 655n 0.35 1050n 0.35 1055n -0.35)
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

* cs 2 pF and cf 1 pF per side from unit cells, top plates on the summing nodes
xcsp1 sumn botp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsp2 sumn botp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfp sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn1 sump botn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn2 sump botn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfn sump outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* 2 pF next stage on each output
xclp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xclp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcln1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcln2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ph1: sample the input, reset the summing nodes and the outputs
* at ss, 1.62 V, -40 C only the pfet conducts at the lowest input (1.025 V), so it is wide
xsip srcp botp ph1_late ph1_b_late vdd 0 stage_tg wn=40 wp=80
xsin srcn botn ph1_late ph1_b_late vdd 0 stage_tg wn=40 wp=80
xrsp sump cmi ph1 ph1_b vdd 0 stage_tg wn=10 wp=40
xrsn sumn cmi ph1 ph1_b vdd 0 stage_tg wn=10 wp=40
xrout outp outn ph1 ph1_b vdd 0 stage_tg wn=40 wp=40

* bottom-plate sampling: kit delay cells open the sampling gates after the summing-node reset,
* so the charge they release does not depend on the input
xdly1 ph1 0 0 vdd vdd ph1_dly sky130_fd_sc_hd__dlygate4sd3_1
xdrv1 ph1_dly 0 0 vdd vdd ph1_late sky130_fd_sc_hd__buf_2
xdly2 ph1_b 0 0 vdd vdd ph1_b_dly sky130_fd_sc_hd__dlygate4sd3_1
xdrv2 ph1_b_dly 0 0 vdd vdd ph1_b_late sky130_fd_sc_hd__buf_2

* ph2: join the cs bottom plates
xjoin botp botn ph2 ph2_b vdd 0 stage_tg wn=10 wp=20

.control
* vbnref from a first operating point
op
let vbn_op = v(vbn)
alter vbnref dc = $&vbn_op

save v(outp) v(outn) v(ph2) i(vdd)
tran 0.1n 1570n 0 0.5n
let vod = v(outp)-v(outn)
let vocm = 0.5*(v(outp)+v(outn))
let idd = -i(vdd)

* end of each ph2: edges 15, 31, 47 and 63 of the master clock
meas tran vod1 find vod at=362n
meas tran vod2 find vod at=762n
meas tran vod3 find vod at=1162n
meas tran vod4 find vod at=1562n
meas tran vocm_v find vocm at=1162n
meas tran idd_avg avg idd from=762.5n to=1162.5n
let gain23 = (vod3 - vod2)/0.7
let gain34 = (vod3 - vod4)/0.7
let error23 = 100*abs(gain23/2 - 1)
let error34 = 100*abs(gain34/2 - 1)
let gain_error_pct = error23
if error34 > error23
  let gain_error_pct = error34
end
let idd_ma = 1000*idd_avg
echo "gain23 = $&gain23"
echo "gain34 = $&gain34"
echo "gain_error_pct = $&gain_error_pct"
echo "idd_ma = $&idd_ma"
.endc
.end
