v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boota_cmfb: typed out by tools/cir2sch.py from cells/boota_cmfb.cir; edit that file, not this one} 0 -160 0 0 0.4 0.4 {}
T {sensing capacitors, top plate on the cmfb node} 0 -120 0 0 0.25 0.25 {}
T {refresh capacitors} 0 -100 0 0 0.25 0.25 {}
T {ph1 switches, cr across cs} 0 -80 0 0 0.25 0.25 {}
T {ph2 switches, refresh from vcm and vbn} 0 -60 0 0 0.25 0.25 {}
T {wire loads} 0 -40 0 0 0.25 0.25 {}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 60 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -200 100 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 120 0 0 {name=p5 lab=cmfb}
C {iopin.sym} -200 140 0 0 {name=p6 lab=vcm}
C {iopin.sym} -200 160 0 0 {name=p7 lab=vbn}
C {iopin.sym} -200 180 0 0 {name=p8 lab=ph1}
C {iopin.sym} -200 200 0 0 {name=p9 lab=ph1_b}
C {iopin.sym} -200 220 0 0 {name=p10 lab=ph2}
C {iopin.sym} -200 240 0 0 {name=p11 lab=ph2_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=cs1 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=cmfb}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=outp}
T {one 50 fF unit of the 200 fF cs} 290 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=cs2 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l3 lab=cmfb}
C {lab_pin.sym} 900 130 0 0 {name=l4 lab=outp}
T {unit 2 of cs} 990 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 100 0 0 {name=cs3 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 70 0 0 {name=l5 lab=cmfb}
C {lab_pin.sym} 1600 130 0 0 {name=l6 lab=outp}
T {unit 3 of cs} 1690 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 100 0 0 {name=cs4 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2300 70 0 0 {name=l7 lab=cmfb}
C {lab_pin.sym} 2300 130 0 0 {name=l8 lab=outp}
T {unit 4 of cs} 2390 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 320 0 0 {name=cs5 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 290 0 0 {name=l9 lab=cmfb}
C {lab_pin.sym} 200 350 0 0 {name=l10 lab=outn}
T {unit 1 of the other cs} 290 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 320 0 0 {name=cs6 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 290 0 0 {name=l11 lab=cmfb}
C {lab_pin.sym} 900 350 0 0 {name=l12 lab=outn}
T {unit 2} 990 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 320 0 0 {name=cs7 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 290 0 0 {name=l13 lab=cmfb}
C {lab_pin.sym} 1600 350 0 0 {name=l14 lab=outn}
T {unit 3} 1690 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 320 0 0 {name=cs8 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2300 290 0 0 {name=l15 lab=cmfb}
C {lab_pin.sym} 2300 350 0 0 {name=l16 lab=outn}
T {unit 4} 2390 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 540 0 0 {name=crp W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 510 0 0 {name=l17 lab=crp_top}
C {lab_pin.sym} 200 570 0 0 {name=l18 lab=crp_bot}
T {50 fF cr, a fifth of the charge error per period} 290 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 540 0 0 {name=crn W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 510 0 0 {name=l19 lab=crn_top}
C {lab_pin.sym} 900 570 0 0 {name=l20 lab=crn_bot}
T {matched to xcrp} 990 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 540 0 0 {name=mn1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 510 0 0 {name=l21 lab=crp_bot}
C {lab_pin.sym} 1580 540 0 1 {name=l22 lab=ph1}
C {lab_pin.sym} 1620 570 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 1620 540 0 0 {name=l24 lab=vss}
T {tg at the output, under 150 kOhm at ss 1.62 V -40 C} 1690 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 540 0 0 {name=mp1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 570 0 0 {name=l25 lab=crp_bot}
C {lab_pin.sym} 2280 540 0 1 {name=l26 lab=ph1_b}
C {lab_pin.sym} 2320 510 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 2320 540 0 0 {name=l28 lab=vdd}
T {pmos half of the tg} 2390 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 760 0 0 {name=mn2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 730 0 0 {name=l29 lab=crn_bot}
C {lab_pin.sym} 180 760 0 1 {name=l30 lab=ph1}
C {lab_pin.sym} 220 790 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 220 760 0 0 {name=l32 lab=vss}
T {matched to xmn1} 290 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 760 0 0 {name=mp2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 790 0 0 {name=l33 lab=crn_bot}
C {lab_pin.sym} 880 760 0 1 {name=l34 lab=ph1_b}
C {lab_pin.sym} 920 730 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 920 760 0 0 {name=l36 lab=vdd}
T {matched to xmp1} 990 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 760 0 0 {name=mn3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 730 0 0 {name=l37 lab=crp_top}
C {lab_pin.sym} 1580 760 0 1 {name=l38 lab=ph1}
C {lab_pin.sym} 1620 790 0 0 {name=l39 lab=cmfb}
C {lab_pin.sym} 1620 760 0 0 {name=l40 lab=vss}
T {tg at the cmfb node} 1690 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 760 0 0 {name=mp3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 790 0 0 {name=l41 lab=crp_top}
C {lab_pin.sym} 2280 760 0 1 {name=l42 lab=ph1_b}
C {lab_pin.sym} 2320 730 0 0 {name=l43 lab=cmfb}
C {lab_pin.sym} 2320 760 0 0 {name=l44 lab=vdd}
T {pmos half} 2390 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=mn4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 950 0 0 {name=l45 lab=crn_top}
C {lab_pin.sym} 180 980 0 1 {name=l46 lab=ph1}
C {lab_pin.sym} 220 1010 0 0 {name=l47 lab=cmfb}
C {lab_pin.sym} 220 980 0 0 {name=l48 lab=vss}
T {matched to xmn3} 290 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 980 0 0 {name=mp4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l49 lab=crn_top}
C {lab_pin.sym} 880 980 0 1 {name=l50 lab=ph1_b}
C {lab_pin.sym} 920 950 0 0 {name=l51 lab=cmfb}
C {lab_pin.sym} 920 980 0 0 {name=l52 lab=vdd}
T {matched to xmp3} 990 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 980 0 0 {name=mn5 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 950 0 0 {name=l53 lab=crp_bot}
C {lab_pin.sym} 1580 980 0 1 {name=l54 lab=ph2}
C {lab_pin.sym} 1620 1010 0 0 {name=l55 lab=vcm}
C {lab_pin.sym} 1620 980 0 0 {name=l56 lab=vss}
T {tg at vcm, 0.8 V is the worst level at ss cold} 1690 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 980 0 0 {name=mp5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1010 0 0 {name=l57 lab=crp_bot}
C {lab_pin.sym} 2280 980 0 1 {name=l58 lab=ph2_b}
C {lab_pin.sym} 2320 950 0 0 {name=l59 lab=vcm}
C {lab_pin.sym} 2320 980 0 0 {name=l60 lab=vdd}
T {pmos half} 2390 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=mn6 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l61 lab=crn_bot}
C {lab_pin.sym} 180 1200 0 1 {name=l62 lab=ph2}
C {lab_pin.sym} 220 1230 0 0 {name=l63 lab=vcm}
C {lab_pin.sym} 220 1200 0 0 {name=l64 lab=vss}
T {matched to xmn5} 290 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=mp6 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l65 lab=crn_bot}
C {lab_pin.sym} 880 1200 0 1 {name=l66 lab=ph2_b}
C {lab_pin.sym} 920 1170 0 0 {name=l67 lab=vcm}
C {lab_pin.sym} 920 1200 0 0 {name=l68 lab=vdd}
T {matched to xmp5} 990 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=mn7 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l69 lab=crp_top}
C {lab_pin.sym} 1580 1200 0 1 {name=l70 lab=ph2}
C {lab_pin.sym} 1620 1230 0 0 {name=l71 lab=vbn}
C {lab_pin.sym} 1620 1200 0 0 {name=l72 lab=vss}
T {tg at vbn} 1690 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1200 0 0 {name=mp7 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1230 0 0 {name=l73 lab=crp_top}
C {lab_pin.sym} 2280 1200 0 1 {name=l74 lab=ph2_b}
C {lab_pin.sym} 2320 1170 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 2320 1200 0 0 {name=l76 lab=vdd}
T {pmos half} 2390 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1420 0 0 {name=mn8 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1390 0 0 {name=l77 lab=crn_top}
C {lab_pin.sym} 180 1420 0 1 {name=l78 lab=ph2}
C {lab_pin.sym} 220 1450 0 0 {name=l79 lab=vbn}
C {lab_pin.sym} 220 1420 0 0 {name=l80 lab=vss}
T {matched to xmn7} 290 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1420 0 0 {name=mp8 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1450 0 0 {name=l81 lab=crn_top}
C {lab_pin.sym} 880 1420 0 1 {name=l82 lab=ph2_b}
C {lab_pin.sym} 920 1390 0 0 {name=l83 lab=vbn}
C {lab_pin.sym} 920 1420 0 0 {name=l84 lab=vdd}
T {matched to xmp7} 990 1410 0 0 0.2 0.2 {}
C {capa.sym} 1600 1420 0 0 {name=cwcmfb m=1 value=15f}
C {lab_pin.sym} 1600 1390 0 0 {name=l85 lab=cmfb}
C {lab_pin.sym} 1600 1450 0 0 {name=l86 lab=vss}
T {estimated wire load to the steered sinks} 1690 1410 0 0 0.2 0.2 {}
C {capa.sym} 2300 1420 0 0 {name=cwcrp m=1 value=3f}
C {lab_pin.sym} 2300 1390 0 0 {name=l87 lab=crp_top}
C {lab_pin.sym} 2300 1450 0 0 {name=l88 lab=vss}
T {estimated wire load} 2390 1410 0 0 0.2 0.2 {}
C {capa.sym} 200 1640 0 0 {name=cwcrn m=1 value=3f}
C {lab_pin.sym} 200 1610 0 0 {name=l89 lab=crn_top}
C {lab_pin.sym} 200 1670 0 0 {name=l90 lab=vss}
T {estimated wire load} 290 1630 0 0 0.2 0.2 {}
