* starting guesses for the operating point of xcore and xbias; the bias has a zero-current state that gmin and source stepping fall into
.nodeset v(vbn)=0.69 v(vbp)={vdd-1.13} v(vcn)=0.94 v(vcp)={vdd-1.09}
+ v(vrefn)=0.18 v(vrefp)={vdd-0.22} v(xbias.sense)={vdd}
+ v(outp)=0.8 v(outn)=0.8
+ v(xcore.foldp)={vdd-0.22} v(xcore.foldn)={vdd-0.22} v(xcore.sinkp)=0.18 v(xcore.sinkn)=0.18
