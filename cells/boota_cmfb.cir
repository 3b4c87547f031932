.subckt boota_cmfb vdd vss outp outn cmfb vcm vbn ph1 ph1_b ph2 ph2_b
* sensing capacitors, top plate on the cmfb node
xcs1 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; one 50 fF unit of the 200 fF cs
xcs2 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; unit 2 of cs
xcs3 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; unit 3 of cs
xcs4 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; unit 4 of cs
xcs5 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; unit 1 of the other cs
xcs6 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; unit 2
xcs7 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; unit 3
xcs8 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; unit 4
* refresh capacitors
xcrp crp_top crp_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; 50 fF cr, a fifth of the charge error per period
xcrn crn_top crn_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; matched to xcrp
* ph1 switches, cr across cs
xmn1 crp_bot ph1 outp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ; tg at the output, under 150 kOhm at ss 1.62 V -40 C
xmp1 crp_bot ph1_b outp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ; pmos half of the tg
xmn2 crn_bot ph1 outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ; matched to xmn1
xmp2 crn_bot ph1_b outn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ; matched to xmp1
xmn3 crp_top ph1 cmfb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ; tg at the cmfb node
xmp3 crp_top ph1_b cmfb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ; pmos half
xmn4 crn_top ph1 cmfb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ; matched to xmn3
xmp4 crn_top ph1_b cmfb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ; matched to xmp3
* ph2 switches, refresh from vcm and vbn
xmn5 crp_bot ph2 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ; tg at vcm, 0.8 V is the worst level at ss cold
xmp5 crp_bot ph2_b vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ; pmos half
xmn6 crn_bot ph2 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ; matched to xmn5
xmp6 crn_bot ph2_b vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ; matched to xmp5
xmn7 crp_top ph2 vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ; tg at vbn
xmp7 crp_top ph2_b vbn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ; pmos half
xmn8 crn_top ph2 vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ; matched to xmn7
xmp8 crn_top ph2_b vbn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ; matched to xmp7
* wire loads
cwcmfb cmfb vss 15f ; estimated wire load to the steered sinks
cwcrp crp_top vss 3f ; estimated wire load
cwcrn crn_top vss 3f ; estimated wire load
.ends
