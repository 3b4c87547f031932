* boota_open of bench/boota_open.spice without its include: the model bench takes boota_core,
* boota_bias and boota_sequencer from signoff's netlist
.subckt boota_open vdd vss inp inn outp outn vcm clk rst_n cmfb vbn ph1 ph1_b ph2 ph2_b
xcore vdd vss inp inn outp outn vcm cmfb cmfb vbn vbp vcn vcp vrefn vrefp
+ ph1 ph1_b ph2 ph2_b bnp bnp bnn bnn bpp bpp bpn bpn boota_core
xbias vdd vss vbn vbp vcn vcp vrefn vrefp boota_bias
xseq vdd vss clk rst_n ph1 ph1_b ph2 ph2_b boota_sequencer
.ends boota_open

* the same with the core's phases from the testbench, to hold the cmfb in its amplifying phase;
* the sequencer stays in place, held in reset, so the starting guesses of nodeset_open.spice apply
.subckt boota_open_held vdd vss inp inn outp outn vcm clk rst_n cmfb vbn ph1 ph1_b ph2 ph2_b
+ core_ph1 core_ph1_b core_ph2 core_ph2_b
xcore vdd vss inp inn outp outn vcm cmfb cmfb vbn vbp vcn vcp vrefn vrefp
+ core_ph1 core_ph1_b core_ph2 core_ph2_b bnp bnp bnn bnn bpp bpp bpn bpn boota_core
xbias vdd vss vbn vbp vcn vcp vrefn vrefp boota_bias
xseq vdd vss clk rst_n ph1 ph1_b ph2 ph2_b boota_sequencer
.ends boota_open_held
