* starting guesses for the operating point of boota_open as xdut, the sequencer at its reset state
* without them gmin and source stepping fail, through the flip-flops and the bias, whose zero-current state is stable
.nodeset v(vbn)=0.69 v(xdut.vbp)={vdd-1.08} v(xdut.vcn)=0.98 v(xdut.vcp)={vdd-1.01}
+ v(xdut.vrefn)=0.21 v(xdut.vrefp)={vdd-0.26} v(xdut.xbias.kick)=0
+ v(outp)=0.8 v(outn)=0.8 v(cmfb)=0.69
+ v(xdut.bnp)=0.93 v(xdut.bnn)=0.93 v(xdut.bpp)={vdd-0.95} v(xdut.bpn)={vdd-0.95}
+ v(xdut.xcore.foldp)={vdd-0.26} v(xdut.xcore.foldn)={vdd-0.26} v(xdut.xcore.sinkp)=0.21 v(xdut.xcore.sinkn)=0.21
+ v(ph1)={vdd} v(ph1_b)=0 v(ph2)=0 v(ph2_b)={vdd}
+ v(xdut.xseq.count_0)=0 v(xdut.xseq.count_1)=0 v(xdut.xseq.count_2)=0 v(xdut.xseq.count_3)=0
