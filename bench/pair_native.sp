3.3 V tolerant input pair candidate, native nfet_05v0_nvt 150/1
.param avt={1000*sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat}
.param area=150

* two devices of 75/1, since the kit bins this device by width only up to 101 um
.subckt candidate d g s b
xm1 d g s b sky130_fd_pr__nfet_05v0_nvt L=1 W=75 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xm2 d g s b sky130_fd_pr__nfet_05v0_nvt L=1 W=75 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
.ends candidate

.include pair_probe.spice
.end
