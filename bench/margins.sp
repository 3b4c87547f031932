boota headroom, vds minus vdsat of every amplifier, booster and bias device at the open-loop operating point
.include boota_open.spice
.include nodeset_open.spice
.include servo.spice

vdd vdd 0 {vdd}
vcm vcm 0 0.8
vclk clk 0 0
vrst rst_n 0 0
vcmi cmi 0 1.2

* differential servo, its target moved to the swing ends for the cascodes
vac ac 0 0
einp inp cmi vol='0.5*v(corr) + 0.5*v(ac)'
einn inn cmi vol='-0.5*v(corr) - 0.5*v(ac)'
vtarget target 0 0
xservo outp outn target corr servo_dm

* cm servo
vbnref vbnref 0 0.7
xservocm outp outn vcm vbnref 0 cmfb servo_cm

* the deck's temperature, for the goals that hold only when cold
btemp celsius 0 v=temper
rcelsius celsius 0 1

xdut vdd 0 inp inn outp outn vcm clk rst_n cmfb vbn ph1 ph1_b ph2 ph2_b boota_open

.control
* vbnref from a first operating point
op
let vbn_op = v(vbn)
alter vbnref dc = $&vbn_op

op

* the cmfb transmission gates and the bias start-up inverter and leg are switches and are left out
set devices = (
+ amp_xm1 xcore.xamp.xm1 nfet 50
+ amp_xm2 xcore.xamp.xm2 nfet 50
+ amp_xm3 xcore.xamp.xm3 nfet 50
+ amp_xm4 xcore.xamp.xm4 pfet 100
+ amp_xm5 xcore.xamp.xm5 pfet 100
+ amp_xm6 xcore.xamp.xm6 pfet 0
+ amp_xm7 xcore.xamp.xm7 pfet 0
+ amp_xm8 xcore.xamp.xm8 nfet 0
+ amp_xm9 xcore.xamp.xm9 nfet 0
+ amp_xm10 xcore.xamp.xm10 nfet 60
+ amp_xm11 xcore.xamp.xm11 nfet 60
+ amp_xm12 xcore.xamp.xm12 nfet 60
+ amp_xm13 xcore.xamp.xm13 nfet 60
+ bnp_xtail xcore.xbnp.xtail pfet 50
+ bnp_xin1 xcore.xbnp.xin1 pfet 50
+ bnp_xin2 xcore.xbnp.xin2 pfet 50
+ bnp_xsink1 xcore.xbnp.xsink1 nfet 60
+ bnp_xsink2 xcore.xbnp.xsink2 nfet 60
+ bnp_xcasn1 xcore.xbnp.xcasn1 nfet 50
+ bnp_xcasn2 xcore.xbnp.xcasn2 nfet 50
+ bnp_xcasp1 xcore.xbnp.xcasp1 pfet 50
+ bnp_xcasp2 xcore.xbnp.xcasp2 pfet 50
+ bnp_xmir1 xcore.xbnp.xmir1 pfet 100
+ bnp_xmir2 xcore.xbnp.xmir2 pfet 100
+ bnn_xtail xcore.xbnn.xtail pfet 50
+ bnn_xin1 xcore.xbnn.xin1 pfet 50
+ bnn_xin2 xcore.xbnn.xin2 pfet 50
+ bnn_xsink1 xcore.xbnn.xsink1 nfet 60
+ bnn_xsink2 xcore.xbnn.xsink2 nfet 60
+ bnn_xcasn1 xcore.xbnn.xcasn1 nfet 50
+ bnn_xcasn2 xcore.xbnn.xcasn2 nfet 50
+ bnn_xcasp1 xcore.xbnn.xcasp1 pfet 50
+ bnn_xcasp2 xcore.xbnn.xcasp2 pfet 50
+ bnn_xmir1 xcore.xbnn.xmir1 pfet 100
+ bnn_xmir2 xcore.xbnn.xmir2 pfet 100
+ bpp_xtail xcore.xbpp.xtail nfet 60
+ bpp_xtailcas xcore.xbpp.xtailcas nfet 50
+ bpp_xin1 xcore.xbpp.xin1 nfet 50
+ bpp_xin2 xcore.xbpp.xin2 nfet 50
+ bpp_xsrc1 xcore.xbpp.xsrc1 pfet 60
+ bpp_xsrc2 xcore.xbpp.xsrc2 pfet 60
+ bpp_xcasp1 xcore.xbpp.xcasp1 pfet 50
+ bpp_xcasp2 xcore.xbpp.xcasp2 pfet 50
+ bpp_xmir1 xcore.xbpp.xmir1 nfet 100
+ bpp_xmir2 xcore.xbpp.xmir2 nfet 100
+ bpn_xtail xcore.xbpn.xtail nfet 60
+ bpn_xtailcas xcore.xbpn.xtailcas nfet 50
+ bpn_xin1 xcore.xbpn.xin1 nfet 50
+ bpn_xin2 xcore.xbpn.xin2 nfet 50
+ bpn_xsrc1 xcore.xbpn.xsrc1 pfet 60
+ bpn_xsrc2 xcore.xbpn.xsrc2 pfet 60
+ bpn_xcasp1 xcore.xbpn.xcasp1 pfet 50
+ bpn_xcasp2 xcore.xbpn.xcasp2 pfet 50
+ bpn_xmir1 xcore.xbpn.xmir1 nfet 100
+ bpn_xmir2 xcore.xbpn.xmir2 nfet 100
+ bias_xmcore xbias.xmcore nfet 50
+ bias_xmcorek xbias.xmcorek nfet 50
+ bias_xmcorep1 xbias.xmcorep1 pfet 50
+ bias_xmcorep2 xbias.xmcorep2 pfet 50
+ bias_xmmp1 xbias.xmmp1 pfet 50
+ bias_xmmp2 xbias.xmmp2 pfet 50
+ bias_xmmn xbias.xmmn nfet 50
+ bias_xmmnk xbias.xmmnk nfet 50
+ bias_xmseed xbias.xmseed pfet 50
+ bias_xmcnsrc xbias.xmcnsrc pfet 50
+ bias_xmcnsrcm xbias.xmcnsrcm pfet 50
+ bias_xmcn xbias.xmcn nfet 50
+ bias_xmcpsnk xbias.xmcpsnk nfet 50
+ bias_xmcp xbias.xmcp pfet 50
+ bias_xmcprsnk xbias.xmcprsnk nfet 50
+ bias_xmcpr xbias.xmcpr pfet 50
+ bias_xmrn xbias.xmrn nfet 50
+ bias_xmrncas xbias.xmrncas nfet 50
+ bias_xmrnload xbias.xmrnload pfet 50
+ bias_xmrp xbias.xmrp pfet 50
+ bias_xmrpcas xbias.xmrpcas pfet 50
+ bias_xmrpload xbias.xmrpload nfet 50
+ )

* the last word of each entry is its goal when cold: sources and mirrors 100 mV, sinks 60 mV, every other device
* 50 mV, and 0 for the cascodes, which are judged at the swing ends, 1.20 V and 0.41 V out, against 50 mV;
* when hot every goal is 50 mV
set cold = $&v(celsius)

* bsim4 gives vds and vdsat of a pfet already as magnitudes, and vds goes negative on a device conducting backwards
set least = 1e6
set least_device = none
let k = 1
while k < $#devices
  set name = $devices[$&k]
  let k = k + 1
  set path = $devices[$&k]
  let k = k + 1
  set type = $devices[$&k]
  let k = k + 1
  set cold_goal = $devices[$&k]
  let k = k + 1
  if $cold_goal = 0
    continue
  end
  let vds = @m.xdut.{$path}.msky130_fd_pr__{$type}_01v8[vds]
  let vdsat = abs(@m.xdut.{$path}.msky130_fd_pr__{$type}_01v8[vdsat])
  let margin = 1e3*(vds - vdsat)
  let goal = 50
  if $cold < 0
    let goal = $cold_goal
  end
  let short = margin - goal
  echo "margin_{$name}_mv = $&margin goal $&goal"
  if short < $least
    set least = $&short
    set least_device = $name
  end
end

* cascodes at the swing ends
set cascodes = ( amp_xm6 xcore.xamp.xm6 pfet amp_xm7 xcore.xamp.xm7 pfet amp_xm8 xcore.xamp.xm8 nfet amp_xm9 xcore.xamp.xm9 nfet )
foreach level 0.79 -0.79
  alter vtarget dc=$level
  op
  echo "swing end $level: outp $&v(outp) V, outn $&v(outn) V"
  let k = 1
  while k < $#cascodes
    set name = $cascodes[$&k]
    let k = k + 1
    set path = $cascodes[$&k]
    let k = k + 1
    set type = $cascodes[$&k]
    let k = k + 1
    let vds = @m.xdut.{$path}.msky130_fd_pr__{$type}_01v8[vds]
    let vdsat = abs(@m.xdut.{$path}.msky130_fd_pr__{$type}_01v8[vdsat])
    let margin = 1e3*(vds - vdsat)
    let short = margin - 50
    echo "margin_{$name}_at_{$level}_mv = $&margin goal 50"
    if short < $least
      set least = $&short
      set least_device = {$name}_at_{$level}
    end
  end
end

echo "margin_short_min_mv = $least"
echo "margin_short_min_device $least_device"
.endc
.end
