v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boota_booster_n: typed out by tools/cir2sch.py from cells/boota_booster_n.cir; edit that file, not this one} 0 -160 0 0 0.4 0.4 {}
T {tail} 0 -120 0 0 0.25 0.25 {}
T {input pair} 0 -100 0 0 0.25 0.25 {}
T {sinks} 0 -80 0 0 0.25 0.25 {}
T {nmos cascodes} 0 -60 0 0 0.25 0.25 {}
T {cascoded mirror} 0 -40 0 0 0.25 0.25 {}
T {loop compensation} 0 -20 0 0 0.25 0.25 {}
T {wiring} 0 0 0 0 0.25 0.25 {}
C {iopin.sym} -200 60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 100 0 0 {name=p3 lab=in}
C {iopin.sym} -200 120 0 0 {name=p4 lab=ref}
C {iopin.sym} -200 140 0 0 {name=p5 lab=out}
C {iopin.sym} -200 160 0 0 {name=p6 lab=vbn}
C {iopin.sym} -200 180 0 0 {name=p7 lab=vbp}
C {iopin.sym} -200 200 0 0 {name=p8 lab=vcn}
C {iopin.sym} -200 220 0 0 {name=p9 lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=tail W=60 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 150 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 180 120 0 1 {name=l2 lab=vbp}
C {lab_pin.sym} 220 90 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 120 0 0 {name=l4 lab=vdd}
T {20 uA from vbp at the core's density} 290 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 120 0 0 {name=in1 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 150 0 0 {name=l5 lab=fold1}
C {lab_pin.sym} 880 120 0 1 {name=l6 lab=in}
C {lab_pin.sym} 920 90 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 920 120 0 0 {name=l8 lab=tail}
T {pmos pair at L 0.15, low Vsg so its tail stays 0.4 V above vrefn near 0.2 V} 990 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 120 0 0 {name=in2 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 150 0 0 {name=l9 lab=fold2}
C {lab_pin.sym} 1580 120 0 1 {name=l10 lab=ref}
C {lab_pin.sym} 1620 90 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1620 120 0 0 {name=l12 lab=tail}
T {matched to xin1, gate at vrefn} 1690 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 120 0 0 {name=sink1 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 90 0 0 {name=l13 lab=fold1}
C {lab_pin.sym} 2280 120 0 1 {name=l14 lab=vbn}
C {lab_pin.sym} 2320 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 2320 120 0 0 {name=l16 lab=vss}
T {20 uA from vbn at the 2 uA/um sink density} 2390 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=sink2 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 310 0 0 {name=l17 lab=fold2}
C {lab_pin.sym} 180 340 0 1 {name=l18 lab=vbn}
C {lab_pin.sym} 220 370 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 220 340 0 0 {name=l20 lab=vss}
T {matched to xsink1} 290 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 340 0 0 {name=casn1 W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 310 0 0 {name=l21 lab=out}
C {lab_pin.sym} 880 340 0 1 {name=l22 lab=vcn}
C {lab_pin.sym} 920 370 0 0 {name=l23 lab=fold1}
C {lab_pin.sym} 920 340 0 0 {name=l24 lab=vss}
T {10 uA folded at 4 uA/um, as the amp's nmos cascodes} 990 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 340 0 0 {name=casn2 W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 310 0 0 {name=l25 lab=diode}
C {lab_pin.sym} 1580 340 0 1 {name=l26 lab=vcn}
C {lab_pin.sym} 1620 370 0 0 {name=l27 lab=fold2}
C {lab_pin.sym} 1620 340 0 0 {name=l28 lab=vss}
T {matched to xcasn1} 1690 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 340 0 0 {name=casp1 W=30 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l29 lab=out}
C {lab_pin.sym} 2280 340 0 1 {name=l30 lab=vcp}
C {lab_pin.sym} 2320 310 0 0 {name=l31 lab=top1}
C {lab_pin.sym} 2320 340 0 0 {name=l32 lab=top1}
T {cascode of the pmos mirror at 0.3 uA/um, low vsg leaves the mirror its room} 2390 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 560 0 0 {name=casp2 W=30 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 590 0 0 {name=l33 lab=diode}
C {lab_pin.sym} 180 560 0 1 {name=l34 lab=vcp}
C {lab_pin.sym} 220 530 0 0 {name=l35 lab=top2}
C {lab_pin.sym} 220 560 0 0 {name=l36 lab=top2}
T {matched to xcasp1} 290 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 560 0 0 {name=mir1 W=6 L=0.35 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 590 0 0 {name=l37 lab=top1}
C {lab_pin.sym} 880 560 0 1 {name=l38 lab=diode}
C {lab_pin.sym} 920 530 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 920 560 0 0 {name=l40 lab=vdd}
T {pmos mirror output, L 0.35 keeps its pole above the loop's unity gain} 990 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 560 0 0 {name=mir2 W=6 L=0.35 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 590 0 0 {name=l41 lab=top2}
C {lab_pin.sym} 1580 560 0 1 {name=l42 lab=diode}
C {lab_pin.sym} 1620 530 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 560 0 0 {name=l44 lab=vdd}
T {diode of the mirror, matched to xmir1} 1690 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 560 0 0 {name=comp W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2300 530 0 0 {name=l45 lab=out}
C {lab_pin.sym} 2300 590 0 0 {name=l46 lab=vss}
T {0.2 pF, puts the loop's unity gain near 45 to 75 MHz, above 1.2 times the closed-loop bandwidth and below the folding-node pole} 2390 550 0 0 0.2 0.2 {}
C {capa.sym} 200 780 0 0 {name=cwout m=1 value=10f}
C {lab_pin.sym} 200 750 0 0 {name=l47 lab=out}
C {lab_pin.sym} 200 810 0 0 {name=l48 lab=vss}
T {estimated wire load} 290 770 0 0 0.2 0.2 {}
C {capa.sym} 900 780 0 0 {name=cwtail m=1 value=5f}
C {lab_pin.sym} 900 750 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 900 810 0 0 {name=l50 lab=vss}
T {estimated wire load} 990 770 0 0 0.2 0.2 {}
C {capa.sym} 1600 780 0 0 {name=cwfold1 m=1 value=5f}
C {lab_pin.sym} 1600 750 0 0 {name=l51 lab=fold1}
C {lab_pin.sym} 1600 810 0 0 {name=l52 lab=vss}
T {estimated wire load} 1690 770 0 0 0.2 0.2 {}
C {capa.sym} 2300 780 0 0 {name=cwfold2 m=1 value=5f}
C {lab_pin.sym} 2300 750 0 0 {name=l53 lab=fold2}
C {lab_pin.sym} 2300 810 0 0 {name=l54 lab=vss}
T {estimated wire load} 2390 770 0 0 0.2 0.2 {}
C {capa.sym} 200 1000 0 0 {name=cwdiode m=1 value=5f}
C {lab_pin.sym} 200 970 0 0 {name=l55 lab=diode}
C {lab_pin.sym} 200 1030 0 0 {name=l56 lab=vss}
T {estimated wire load} 290 990 0 0 0.2 0.2 {}
