v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boota_amp: typed out by tools/cir2sch.py from cells/boota_amp.cir; edit that file, not this one} 0 -160 0 0 0.4 0.4 {}
T {input pair} 0 -120 0 0 0.25 0.25 {}
T {tail} 0 -100 0 0 0.25 0.25 {}
T {pmos sources} 0 -80 0 0 0.25 0.25 {}
T {pmos cascodes, source-tied wells} 0 -60 0 0 0.25 0.25 {}
T {nmos cascodes} 0 -40 0 0 0.25 0.25 {}
T {nmos sinks} 0 -20 0 0 0.25 0.25 {}
T {wire loads} 0 0 0 0 0.25 0.25 {}
C {iopin.sym} -200 60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 100 0 0 {name=p3 lab=inp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -200 140 0 0 {name=p5 lab=outp}
C {iopin.sym} -200 160 0 0 {name=p6 lab=outn}
C {iopin.sym} -200 180 0 0 {name=p7 lab=vbn}
C {iopin.sym} -200 200 0 0 {name=p8 lab=vbp}
C {iopin.sym} -200 220 0 0 {name=p9 lab=cmfb_in}
C {iopin.sym} -200 240 0 0 {name=p10 lab=foldp}
C {iopin.sym} -200 260 0 0 {name=p11 lab=foldn}
C {iopin.sym} -200 280 0 0 {name=p12 lab=sinkp}
C {iopin.sym} -200 300 0 0 {name=p13 lab=sinkn}
C {iopin.sym} -200 320 0 0 {name=p14 lab=gpcp}
C {iopin.sym} -200 340 0 0 {name=p15 lab=gpcn}
C {iopin.sym} -200 360 0 0 {name=p16 lab=gncp}
C {iopin.sym} -200 380 0 0 {name=p17 lab=gncn}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=m1 W=150 L=1 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l1 lab=foldn}
C {lab_pin.sym} 180 120 0 1 {name=l2 lab=inp}
C {lab_pin.sym} 220 150 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 220 120 0 0 {name=l4 lab=vss}
T {gm/id near 18 at 100 uA, 150 um2 for flicker and offset} 290 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=m2 W=150 L=1 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l5 lab=foldp}
C {lab_pin.sym} 880 120 0 1 {name=l6 lab=inn}
C {lab_pin.sym} 920 150 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 920 120 0 0 {name=l8 lab=vss}
T {matched to xm1} 990 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=m3 W=100 L=1 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 90 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 1580 120 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} 1620 150 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1620 120 0 0 {name=l12 lab=vss}
T {200 uA at the 2 uA/um sink density} 1690 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 120 0 0 {name=m4 W=860 L=1 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 150 0 0 {name=l13 lab=foldp}
C {lab_pin.sym} 2280 120 0 1 {name=l14 lab=vbp}
C {lab_pin.sym} 2320 90 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 2320 120 0 0 {name=l16 lab=vdd}
T {260 uA, 1.3 times the tail, at vbp's 0.3 uA/um so its vdsat leaves the cascode room at 1.2 V out hot} 2390 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 340 0 0 {name=m5 W=860 L=1 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l17 lab=foldn}
C {lab_pin.sym} 180 340 0 1 {name=l18 lab=vbp}
C {lab_pin.sym} 220 310 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 220 340 0 0 {name=l20 lab=vdd}
T {matched to xm4} 290 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 340 0 0 {name=m6 W=240 L=0.15 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 880 340 0 1 {name=l22 lab=gpcp}
C {lab_pin.sym} 920 310 0 0 {name=l23 lab=foldp}
C {lab_pin.sym} 920 340 0 0 {name=l24 lab=foldp}
T {160 uA at 0.7 uA/um, so its vdsat leaves room at 1.2 V out at ff hot, short l so its gate stays above 0.25 V at ss cold} 990 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 340 0 0 {name=m7 W=240 L=0.15 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 1580 340 0 1 {name=l26 lab=gpcn}
C {lab_pin.sym} 1620 310 0 0 {name=l27 lab=foldn}
C {lab_pin.sym} 1620 340 0 0 {name=l28 lab=foldn}
T {matched to xm6} 1690 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 340 0 0 {name=m8 W=80 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 310 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 2280 340 0 1 {name=l30 lab=gncp}
C {lab_pin.sym} 2320 370 0 0 {name=l31 lab=sinkp}
C {lab_pin.sym} 2320 340 0 0 {name=l32 lab=vss}
T {160 uA at 2 uA/um, room at 0.41 V out hot} 2390 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 560 0 0 {name=m9 W=80 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 180 560 0 1 {name=l34 lab=gncn}
C {lab_pin.sym} 220 590 0 0 {name=l35 lab=sinkn}
C {lab_pin.sym} 220 560 0 0 {name=l36 lab=vss}
T {matched to xm8} 290 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 560 0 0 {name=m10 W=60 L=1 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 530 0 0 {name=l37 lab=sinkp}
C {lab_pin.sym} 880 560 0 1 {name=l38 lab=vbn}
C {lab_pin.sym} 920 590 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 560 0 0 {name=l40 lab=vss}
T {fixed 120 uA share} 990 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 560 0 0 {name=m11 W=60 L=1 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 530 0 0 {name=l41 lab=sinkn}
C {lab_pin.sym} 1580 560 0 1 {name=l42 lab=vbn}
C {lab_pin.sym} 1620 590 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 560 0 0 {name=l44 lab=vss}
T {matched to xm10} 1690 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 560 0 0 {name=m12 W=20 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 530 0 0 {name=l45 lab=sinkp}
C {lab_pin.sym} 2280 560 0 1 {name=l46 lab=cmfb_in}
C {lab_pin.sym} 2320 590 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2320 560 0 0 {name=l48 lab=vss}
T {quarter of the sink steered by the cmfb} 2390 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=m13 W=20 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l49 lab=sinkn}
C {lab_pin.sym} 180 780 0 1 {name=l50 lab=cmfb_in}
C {lab_pin.sym} 220 810 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 220 780 0 0 {name=l52 lab=vss}
T {matched to xm12} 290 770 0 0 0.2 0.2 {}
C {capa.sym} 900 780 0 0 {name=cwfoldp m=1 value=20f}
C {lab_pin.sym} 900 750 0 0 {name=l53 lab=foldp}
C {lab_pin.sym} 900 810 0 0 {name=l54 lab=vss}
T {estimated wire load, pair and source drains} 990 770 0 0 0.2 0.2 {}
C {capa.sym} 1600 780 0 0 {name=cwfoldn m=1 value=20f}
C {lab_pin.sym} 1600 750 0 0 {name=l55 lab=foldn}
C {lab_pin.sym} 1600 810 0 0 {name=l56 lab=vss}
T {estimated wire load, pair and source drains} 1690 770 0 0 0.2 0.2 {}
C {capa.sym} 2300 780 0 0 {name=cwoutp m=1 value=15f}
C {lab_pin.sym} 2300 750 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 2300 810 0 0 {name=l58 lab=vss}
T {estimated wire load} 2390 770 0 0 0.2 0.2 {}
C {capa.sym} 200 1000 0 0 {name=cwoutn m=1 value=15f}
C {lab_pin.sym} 200 970 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 200 1030 0 0 {name=l60 lab=vss}
T {estimated wire load} 290 990 0 0 0.2 0.2 {}
C {capa.sym} 900 1000 0 0 {name=cwsinkp m=1 value=10f}
C {lab_pin.sym} 900 970 0 0 {name=l61 lab=sinkp}
C {lab_pin.sym} 900 1030 0 0 {name=l62 lab=vss}
T {estimated wire load} 990 990 0 0 0.2 0.2 {}
C {capa.sym} 1600 1000 0 0 {name=cwsinkn m=1 value=10f}
C {lab_pin.sym} 1600 970 0 0 {name=l63 lab=sinkn}
C {lab_pin.sym} 1600 1030 0 0 {name=l64 lab=vss}
T {estimated wire load} 1690 990 0 0 0.2 0.2 {}
C {capa.sym} 2300 1000 0 0 {name=cwtail m=1 value=10f}
C {lab_pin.sym} 2300 970 0 0 {name=l65 lab=tail}
C {lab_pin.sym} 2300 1030 0 0 {name=l66 lab=vss}
T {estimated wire load} 2390 990 0 0 0.2 0.2 {}
