* boota: core, bias and sequencer
.include boota_core.spice
.subckt boota vdd vss inp inn outp outn vcm clk rst_n ph1 ph1_b ph2 ph2_b
xcore vdd vss inp inn outp outn vcm cmfb cmfb vbn vbp vcn vcp vrefn vrefp
+ ph1 ph1_b ph2 ph2_b bnp bnp bnn bnn bpp bpp bpn bpn boota_core
xbias vdd vss vbn vbp vcn vcp vrefn vrefp boota_bias
xseq vdd vss clk rst_n ph1 ph1_b ph2 ph2_b boota_sequencer
.ends boota
