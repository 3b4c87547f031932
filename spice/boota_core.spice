* boota_core: amplifier, four boosters and cmfb
* the booster outputs and the cascode gates they drive are separate ports, joined one level up,
* so a testbench can break each booster loop on this cell as it is drawn
.subckt boota_core vdd vss inp inn outp outn vcm cmfb_out cmfb_in vbn vbp vcn vcp vrefn vrefp
+ ph1 ph1_b ph2 ph2_b bn_outp bn_gatep bn_outn bn_gaten bp_outp bp_gatep bp_outn bp_gaten
xamp vdd vss inp inn outp outn vbn vbp cmfb_in foldp foldn sinkp sinkn bp_gatep bp_gaten bn_gatep bn_gaten boota_amp

* nmos cascode boosters
xbnp vdd vss sinkp vrefn bn_outp vbn vbp vcn vcp boota_booster_n
xbnn vdd vss sinkn vrefn bn_outn vbn vbp vcn vcp boota_booster_n

* pmos cascode boosters
xbpp vdd vss foldp vrefp bp_outp vbn vbp vcn vcp boota_booster_p
xbpn vdd vss foldn vrefp bp_outn vbn vbp vcn vcp boota_booster_p

xcmfb vdd vss outp outn cmfb_out vcm vbn ph1 ph1_b ph2 ph2_b boota_cmfb
.ends boota_core
