boota bias start-up with the clock held, supply ramped from zero in 100 ns and in 5 us
.include ../spice/boota.spice
.param ramp=100n

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vcm vcm 0 0.8
vclk clk 0 0
vrst rst_n 0 0
vinp inp 0 1.2
vinn inn 0 1.2

xdut vdd 0 inp inn outp outn vcm clk rst_n ph1 ph1_b ph2 ph2_b boota

.control
set worst_start = 0
set worst_leg = 0
foreach ramp 100n 5u
  alterparam ramp=$ramp
  reset
  save @m.xdut.xbias.xmcore.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
  save @m.xdut.xbias.xmkick.msky130_fd_pr__nfet_01v8[id]
  tran 10n 15u 0 10n uic
  let core = @m.xdut.xbias.xmcore.msky130_fd_pr__nfet_01v8[id]
  * both start-up legs, the one into vbn and the one on vbp
  let leg = abs(@m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xbias.xmkick.msky130_fd_pr__nfet_01v8[id])
  let last = length(core) - 1
  let final = core[last]
  * half of the 20 uA design current, so a dead or stuck core reads as never started
  let reached = vecmax(core gt 10u)
  let away = abs(core/final - 1) gt 0.01
  let start = vecmax(time*away)
  if reached < 0.5
    let start = time[last]
  end
  let leg_pct = 100*leg[last]/final
  echo "ramp $ramp: start $&start s, final core current $&final A, start-up leg $&leg_pct %"
  if start > $worst_start
    set worst_start = $&start
  end
  if leg_pct > $worst_leg
    set worst_leg = $&leg_pct
  end
end
let t_start_us = $worst_start*1e6
let i_start_pct = $worst_leg
echo "t_start_us = $&t_start_us"
echo "i_start_pct = $&i_start_pct"
.endc
.end
