* starting guesses for the operating point of xcore, xbias and xseq, the sequencer at its reset state
* without them gmin and source stepping fail, through the flip-flops and the bias, whose zero-current state is stable
.nodeset v(vbn)=0.69 v(vbp)={vdd-1.08} v(vcn)=0.98 v(vcp)={vdd-1.01}
+ v(vrefn)=0.21 v(vrefp)={vdd-0.26} v(xbias.kick)=0
+ v(outp)=0.8 v(outn)=0.8
+ v(xcore.foldp)={vdd-0.26} v(xcore.foldn)={vdd-0.26} v(xcore.sinkp)=0.21 v(xcore.sinkn)=0.21
+ v(ph1)={vdd} v(ph1_b)=0 v(ph2)=0 v(ph2_b)={vdd}
+ v(xseq.count_0)=0 v(xseq.count_1)=0 v(xseq.count_2)=0 v(xseq.count_3)=0
