boota headroom, vds minus vdsat of every amplifier, booster and bias device at the open-loop operating point
.include boota_open.spice
.include nodeset_open.spice

vdd vdd 0 {vdd}
vcm vcm 0 0.8
vclk clk 0 0
vrst rst_n 0 0
vcmi cmi 0 1.2

* differential servo
vac ac 0 0
einp inp cmi vol='0.5*v(corr) + 0.5*v(ac)'
einn inn cmi vol='-0.5*v(corr) - 0.5*v(ac)'
eservo servo 0 vol='-2000*(v(outp)-v(outn))'
lservo servo corr 1e12
cservo corr 0 1

* cm servo
* the servo reads vbn through vbnref, set from a first operating point: tied to the live vbn node, it stops gmin stepping
vbnref vbnref 0 0.7
ecm cmset 0 vol='0.5*(v(outp)+v(outn)) - v(vcm) + v(vbnref)'
lcm cmset cmfb 1e12

xdut vdd 0 inp inn outp outn vcm clk rst_n cmfb vbn ph1 ph1_b ph2 ph2_b boota_open

.control
* vbnref from a first operating point
op
let vbn_op = v(vbn)
alter vbnref dc = $&vbn_op

op

* the cmfb transmission gates and the bias start-up inverter and leg are switches and are left out
set devices = (
+ amp_xm1 xcore.xamp.xm1 nfet
+ amp_xm2 xcore.xamp.xm2 nfet
+ amp_xm3 xcore.xamp.xm3 nfet
+ amp_xm4 xcore.xamp.xm4 pfet
+ amp_xm5 xcore.xamp.xm5 pfet
+ amp_xm6 xcore.xamp.xm6 pfet
+ amp_xm7 xcore.xamp.xm7 pfet
+ amp_xm8 xcore.xamp.xm8 nfet
+ amp_xm9 xcore.xamp.xm9 nfet
+ amp_xm10 xcore.xamp.xm10 nfet
+ amp_xm11 xcore.xamp.xm11 nfet
+ amp_xm12 xcore.xamp.xm12 nfet
+ amp_xm13 xcore.xamp.xm13 nfet
+ bnp_xtail xcore.xbnp.xtail pfet
+ bnp_xin1 xcore.xbnp.xin1 pfet
+ bnp_xin2 xcore.xbnp.xin2 pfet
+ bnp_xsink1 xcore.xbnp.xsink1 nfet
+ bnp_xsink2 xcore.xbnp.xsink2 nfet
+ bnp_xcasn1 xcore.xbnp.xcasn1 nfet
+ bnp_xcasn2 xcore.xbnp.xcasn2 nfet
+ bnp_xcasp1 xcore.xbnp.xcasp1 pfet
+ bnp_xcasp2 xcore.xbnp.xcasp2 pfet
+ bnp_xmir1 xcore.xbnp.xmir1 pfet
+ bnp_xmir2 xcore.xbnp.xmir2 pfet
+ bnn_xtail xcore.xbnn.xtail pfet
+ bnn_xin1 xcore.xbnn.xin1 pfet
+ bnn_xin2 xcore.xbnn.xin2 pfet
+ bnn_xsink1 xcore.xbnn.xsink1 nfet
+ bnn_xsink2 xcore.xbnn.xsink2 nfet
+ bnn_xcasn1 xcore.xbnn.xcasn1 nfet
+ bnn_xcasn2 xcore.xbnn.xcasn2 nfet
+ bnn_xcasp1 xcore.xbnn.xcasp1 pfet
+ bnn_xcasp2 xcore.xbnn.xcasp2 pfet
+ bnn_xmir1 xcore.xbnn.xmir1 pfet
+ bnn_xmir2 xcore.xbnn.xmir2 pfet
+ bpp_xtail xcore.xbpp.xtail nfet
+ bpp_xtailcas xcore.xbpp.xtailcas nfet
+ bpp_xin1 xcore.xbpp.xin1 nfet
+ bpp_xin2 xcore.xbpp.xin2 nfet
+ bpp_xsrc1 xcore.xbpp.xsrc1 pfet
+ bpp_xsrc2 xcore.xbpp.xsrc2 pfet
+ bpp_xcasp1 xcore.xbpp.xcasp1 pfet
+ bpp_xcasp2 xcore.xbpp.xcasp2 pfet
+ bpp_xmir1 xcore.xbpp.xmir1 nfet
+ bpp_xmir2 xcore.xbpp.xmir2 nfet
+ bpn_xtail xcore.xbpn.xtail nfet
+ bpn_xtailcas xcore.xbpn.xtailcas nfet
+ bpn_xin1 xcore.xbpn.xin1 nfet
+ bpn_xin2 xcore.xbpn.xin2 nfet
+ bpn_xsrc1 xcore.xbpn.xsrc1 pfet
+ bpn_xsrc2 xcore.xbpn.xsrc2 pfet
+ bpn_xcasp1 xcore.xbpn.xcasp1 pfet
+ bpn_xcasp2 xcore.xbpn.xcasp2 pfet
+ bpn_xmir1 xcore.xbpn.xmir1 nfet
+ bpn_xmir2 xcore.xbpn.xmir2 nfet
+ bias_xmcore xbias.xmcore nfet
+ bias_xmcorek xbias.xmcorek nfet
+ bias_xmcorep1 xbias.xmcorep1 pfet
+ bias_xmcorep2 xbias.xmcorep2 pfet
+ bias_xmcnsrc xbias.xmcnsrc pfet
+ bias_xmcn xbias.xmcn nfet
+ bias_xmcpsnk xbias.xmcpsnk nfet
+ bias_xmcp xbias.xmcp pfet
+ bias_xmcprsnk xbias.xmcprsnk nfet
+ bias_xmcpr xbias.xmcpr pfet
+ bias_xmrn xbias.xmrn nfet
+ bias_xmrncas xbias.xmrncas nfet
+ bias_xmrnload xbias.xmrnload pfet
+ bias_xmrp xbias.xmrp pfet
+ bias_xmrpcas xbias.xmrpcas pfet
+ bias_xmrpload xbias.xmrpload nfet
+ )

* bsim4 gives vds and vdsat of a pfet already as magnitudes, and vds goes negative on a device conducting backwards
let least = 1e6
set least_device = none
let k = 1
while k < $#devices
  set name = $devices[$&k]
  let k = k + 1
  set path = $devices[$&k]
  let k = k + 1
  set type = $devices[$&k]
  let k = k + 1
  let vds = @m.xdut.{$path}.msky130_fd_pr__{$type}_01v8[vds]
  let vdsat = abs(@m.xdut.{$path}.msky130_fd_pr__{$type}_01v8[vdsat])
  let margin = 1e3*(vds - vdsat)
  echo "margin_{$name}_mv = $&margin"
  if margin < least
    let least = margin
    set least_device = $name
  end
end

echo "margin_min_mv = $&least"
echo "margin_min_device $least_device"
.endc
.end
