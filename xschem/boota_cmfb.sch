v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boota_cmfb: switched-capacitor common-mode feedback} 0 -420 0 0 0.6 0.6 {}
T {node levels at the tt, 1.8 V, 27 C operating point; the switches and capacitors carry no dc current} 0 -360 0 0 0.25 0.25 {}
T {ph2: cr refreshed from vbn and vcm} 150 -50 0 0 0.25 0.25 {}
T {ph1: cr across cs} 700 -50 0 0 0.25 0.25 {}
T {cs = 4 x 50 fF, top plate on cmfb} 1200 -50 0 0 0.25 0.25 {}
C {iopin.sym} 0 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 720 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 500 0 1 {name=p3 lab=outp}
C {iopin.sym} 3800 500 0 0 {name=p4 lab=outn}
C {iopin.sym} 3800 -80 0 0 {name=p5 lab=cmfb}
C {iopin.sym} 0 420 0 1 {name=p6 lab=vcm}
C {iopin.sym} 0 0 0 1 {name=p7 lab=vbn}
C {iopin.sym} 0 -180 0 1 {name=p8 lab=ph1}
C {iopin.sym} 0 -150 0 1 {name=p9 lab=ph1_b}
C {iopin.sym} 0 -120 0 1 {name=p10 lab=ph2}
C {iopin.sym} 0 -90 0 1 {name=p11 lab=ph2_b}
T {0.70 V} 30 5 0 0 0.2 0.2 {}
T {0.80 V} 30 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 255 70 2 0 {name=mn7 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 425 70 0 0 {name=mp7 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 0 0 235 0 {lab=vbn}
N 235 0 445 0 {lab=vbn}
N 235 0 235 40 {lab=vbn}
N 445 0 445 40 {lab=vbn}
N 235 100 235 140 {lab=crp_top}
N 445 100 445 140 {lab=crp_top}
N 235 140 445 140 {lab=crp_top}
N 235 70 145 70 {lab=vss}
N 445 70 535 70 {lab=vdd}
C {lab_pin.sym} 145 70 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 535 70 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 275 70 0 1 {name=l3 lab=ph2}
C {lab_pin.sym} 405 70 0 0 {name=l4 lab=ph2_b}
T {tg at vbn} 225 15 0 1 0.2 0.2 {}
T {pmos half} 455 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 795 70 2 0 {name=mn3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 965 70 0 0 {name=mp3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 775 0 985 0 {lab=cmfb}
N 775 0 775 40 {lab=cmfb}
N 985 0 985 40 {lab=cmfb}
N 775 100 775 140 {lab=crp_top}
N 985 100 985 140 {lab=crp_top}
N 775 140 985 140 {lab=crp_top}
N 775 70 685 70 {lab=vss}
N 985 70 1075 70 {lab=vdd}
C {lab_pin.sym} 685 70 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 1075 70 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 815 70 0 1 {name=l7 lab=ph1}
C {lab_pin.sym} 945 70 0 0 {name=l8 lab=ph1_b}
T {tg at the cmfb node} 765 15 0 1 0.2 0.2 {}
T {pmos half} 995 15 0 0 0.2 0.2 {}
N 445 140 610 140 {lab=crp_top}
N 610 140 775 140 {lab=crp_top}
N 610 140 610 180 {lab=crp_top}
C {lab_wire.sym} 580 140 0 0 {name=l9 lab=crp_top}
T {0.70 V} 618 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 610 210 0 0 {name=crp W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {50 fF cr: a fifth of the
charge error per period} 712 195 0 0 0.2 0.2 {}
N 610 240 610 280 {lab=crp_bot}
N 445 280 610 280 {lab=crp_bot}
N 610 280 775 280 {lab=crp_bot}
C {lab_wire.sym} 580 280 0 0 {name=l10 lab=crp_bot}
T {0.80 V} 618 258 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 255 350 0 1 {name=mn5 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 425 350 2 1 {name=mp5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 235 280 445 280 {lab=crp_bot}
N 235 280 235 320 {lab=crp_bot}
N 445 280 445 320 {lab=crp_bot}
N 235 380 235 420 {lab=vcm}
N 445 380 445 420 {lab=vcm}
N 235 420 445 420 {lab=vcm}
N 0 420 235 420 {lab=vcm}
N 235 350 145 350 {lab=vss}
N 445 350 535 350 {lab=vdd}
C {lab_pin.sym} 145 350 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 535 350 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 275 350 0 1 {name=l13 lab=ph2}
C {lab_pin.sym} 405 350 0 0 {name=l14 lab=ph2_b}
T {tg at vcm: 0.8 V is the
worst level at ss cold} 225 385 0 1 0.2 0.2 {}
T {pmos half} 455 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 795 350 0 1 {name=mn1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 965 350 2 1 {name=mp1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 775 280 985 280 {lab=crp_bot}
N 775 280 775 320 {lab=crp_bot}
N 985 280 985 320 {lab=crp_bot}
N 775 380 775 420 {lab=outp}
N 985 380 985 420 {lab=outp}
N 775 420 880 420 {lab=outp}
N 880 420 985 420 {lab=outp}
N 880 420 880 500 {lab=outp}
N 0 500 880 500 {lab=outp}
N 775 350 685 350 {lab=vss}
N 985 350 1075 350 {lab=vdd}
C {lab_pin.sym} 685 350 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1075 350 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 815 350 0 1 {name=l17 lab=ph1}
C {lab_pin.sym} 945 350 0 0 {name=l18 lab=ph1_b}
T {output tg: under 150 kOhm
at ss, 1.62 V, -40 C} 765 385 0 1 0.2 0.2 {}
T {pmos half of the tg} 995 385 0 0 0.2 0.2 {}
N 985 0 1200 0 {lab=cmfb}
N 1200 0 1380 0 {lab=cmfb}
N 1380 0 1560 0 {lab=cmfb}
N 1560 0 1740 0 {lab=cmfb}
N 1740 0 1900 0 {lab=cmfb}
N 985 420 1200 420 {lab=outp}
N 1200 420 1380 420 {lab=outp}
N 1380 420 1560 420 {lab=outp}
N 1560 420 1740 420 {lab=outp}
C {lab_wire.sym} 1470 420 0 0 {name=l19 lab=outp}
T {0.80 V} 1430 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 210 0 0 {name=cs1 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1200 0 1200 180 {lab=cmfb}
N 1200 240 1200 420 {lab=outp}
T {one 50 fF unit of
the 200 fF cs} 1208 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 210 0 0 {name=cs2 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1380 0 1380 180 {lab=cmfb}
N 1380 240 1380 420 {lab=outp}
T {unit 2 of cs} 1388 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 210 0 0 {name=cs3 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1560 0 1560 180 {lab=cmfb}
N 1560 240 1560 420 {lab=outp}
T {unit 3 of cs} 1568 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 210 0 0 {name=cs4 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1740 0 1740 180 {lab=cmfb}
N 1740 240 1740 420 {lab=outp}
T {unit 4 of cs} 1748 260 0 0 0.2 0.2 {}
N 1900 0 1900 -80 {lab=cmfb}
N 1900 -80 3800 -80 {lab=cmfb}
C {lab_wire.sym} 1900 0 0 0 {name=l20 lab=cmfb}
T {0.70 V} 1910 -50 0 0 0.2 0.2 {}
N 1900 0 2060 0 {lab=cmfb}
N 2060 0 2240 0 {lab=cmfb}
N 2240 0 2420 0 {lab=cmfb}
N 2420 0 2600 0 {lab=cmfb}
N 2600 0 2815 0 {lab=cmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 210 0 0 {name=cs5 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2600 0 2600 180 {lab=cmfb}
N 2600 240 2600 420 {lab=outn}
T {unit 1 of the outn cs} 2592 260 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 210 0 0 {name=cs6 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2420 0 2420 180 {lab=cmfb}
N 2420 240 2420 420 {lab=outn}
T {unit 2} 2412 260 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 210 0 0 {name=cs7 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2240 0 2240 180 {lab=cmfb}
N 2240 240 2240 420 {lab=outn}
T {unit 3} 2232 260 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 210 0 0 {name=cs8 W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2060 0 2060 180 {lab=cmfb}
N 2060 240 2060 420 {lab=outn}
T {unit 4} 2052 260 0 1 0.2 0.2 {}
N 2060 420 2240 420 {lab=outn}
N 2240 420 2420 420 {lab=outn}
N 2420 420 2600 420 {lab=outn}
N 2600 420 2815 420 {lab=outn}
C {lab_wire.sym} 2330 420 0 1 {name=l21 lab=outn}
T {0.80 V} 2370 425 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3005 70 2 1 {name=mn4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2835 70 0 1 {name=mp4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2815 0 3025 0 {lab=cmfb}
N 2815 0 2815 40 {lab=cmfb}
N 3025 0 3025 40 {lab=cmfb}
N 2815 100 2815 140 {lab=crn_top}
N 3025 100 3025 140 {lab=crn_top}
N 2815 140 3025 140 {lab=crn_top}
N 3025 70 3115 70 {lab=vss}
N 2815 70 2725 70 {lab=vdd}
C {lab_pin.sym} 3115 70 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 2725 70 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2985 70 0 0 {name=l24 lab=ph1}
C {lab_pin.sym} 2855 70 0 1 {name=l25 lab=ph1_b}
T {matched to mn3} 3035 15 0 0 0.2 0.2 {}
T {matched to mp3} 2805 15 0 1 0.2 0.2 {}
N 3025 140 3190 140 {lab=crn_top}
N 3190 140 3355 140 {lab=crn_top}
N 3190 140 3190 180 {lab=crn_top}
C {lab_wire.sym} 3220 140 0 1 {name=l26 lab=crn_top}
T {0.70 V} 3182 148 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3190 210 0 0 {name=crn W=4.85 L=4.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {matched to crp} 3292 195 0 0 0.2 0.2 {}
N 3190 240 3190 280 {lab=crn_bot}
N 3025 280 3190 280 {lab=crn_bot}
N 3190 280 3355 280 {lab=crn_bot}
C {lab_wire.sym} 3220 280 0 1 {name=l27 lab=crn_bot}
T {0.80 V} 3182 258 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3545 70 2 1 {name=mn8 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3375 70 0 1 {name=mp8 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3565 0 3800 0 {lab=vbn}
N 3355 0 3565 0 {lab=vbn}
N 3565 0 3565 40 {lab=vbn}
N 3355 0 3355 40 {lab=vbn}
N 3565 100 3565 140 {lab=crn_top}
N 3355 100 3355 140 {lab=crn_top}
N 3355 140 3565 140 {lab=crn_top}
N 3565 70 3655 70 {lab=vss}
N 3355 70 3265 70 {lab=vdd}
C {lab_pin.sym} 3800 0 0 1 {name=l28 lab=vbn}
C {lab_pin.sym} 3655 70 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 3265 70 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 3525 70 0 0 {name=l31 lab=ph2}
C {lab_pin.sym} 3395 70 0 1 {name=l32 lab=ph2_b}
T {matched to mn7} 3575 15 0 0 0.2 0.2 {}
T {matched to mp7} 3345 15 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3545 350 0 0 {name=mn6 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3375 350 2 0 {name=mp6 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3355 280 3565 280 {lab=crn_bot}
N 3355 280 3355 320 {lab=crn_bot}
N 3565 280 3565 320 {lab=crn_bot}
N 3355 380 3355 420 {lab=vcm}
N 3565 380 3565 420 {lab=vcm}
N 3355 420 3565 420 {lab=vcm}
N 3565 420 3800 420 {lab=vcm}
N 3565 350 3655 350 {lab=vss}
N 3355 350 3265 350 {lab=vdd}
C {lab_pin.sym} 3800 420 0 1 {name=l33 lab=vcm}
C {lab_pin.sym} 3655 350 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 3265 350 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 3525 350 0 0 {name=l36 lab=ph2}
C {lab_pin.sym} 3395 350 0 1 {name=l37 lab=ph2_b}
T {matched to mn5} 3575 385 0 0 0.2 0.2 {}
T {matched to mp5} 3345 385 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3005 350 0 0 {name=mn2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2835 350 2 0 {name=mp2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2815 280 3025 280 {lab=crn_bot}
N 2815 280 2815 320 {lab=crn_bot}
N 3025 280 3025 320 {lab=crn_bot}
N 2815 380 2815 420 {lab=outn}
N 3025 380 3025 420 {lab=outn}
N 2815 420 2920 420 {lab=outn}
N 2920 420 3025 420 {lab=outn}
N 2920 420 2920 500 {lab=outn}
N 2920 500 3800 500 {lab=outn}
N 3025 350 3115 350 {lab=vss}
N 2815 350 2725 350 {lab=vdd}
C {lab_pin.sym} 3115 350 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2725 350 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2985 350 0 0 {name=l40 lab=ph1}
C {lab_pin.sym} 2855 350 0 1 {name=l41 lab=ph1_b}
T {matched to mn1} 3035 385 0 0 0.2 0.2 {}
T {matched to mp1} 2805 385 0 1 0.2 0.2 {}
