3.3 V tolerant input pair candidate, thick-oxide nfet_g5v0d10v5 150/1
.param avt={1000*sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5}
.param area=150

.subckt candidate d g s b
xm d g s b sky130_fd_pr__nfet_g5v0d10v5 L=1 W=150 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
.ends candidate

.include pair_probe.spice
.end
