v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boota_amp: main amplifier, nmos input pair folded into gain-boosted cascodes, cmfb-steered sinks} -100 -150 0 0 0.4 0.4 {}
T {node levels and branch currents (this colour): tt, 1.8 V, 27 C operating point} -100 -100 0 0 0.2 0.2 {layer=8}
T {gm/id near 18 at 100 uA,
150 um2 for flicker and offset} 800 620 0 1 0.2 0.2 {}
T {101 uA, vds 1.07 V} 800 645 0 1 0.2 0.2 {layer=8}
T {matched to xm1} 1200 620 0 0 0.2 0.2 {}
T {101 uA, vds 1.07 V} 1200 632 0 0 0.2 0.2 {layer=8}
T {200 uA at the 2 uA/um sink density} 1011 932 0 0 0.2 0.2 {}
T {201 uA, vds 0.47 V} 1011 944 0 0 0.2 0.2 {layer=8}
T {matched to xm4} 511 122 0 0 0.2 0.2 {}
T {253 uA, vds 0.26 V} 511 134 0 0 0.2 0.2 {layer=8}
T {260 uA, 1.3x the tail, at vbp's 0.3 uA/um:
vdsat leaves the cascode room at 1.2 V out hot} 1489 122 0 1 0.2 0.2 {}
T {253 uA, vds 0.26 V} 1489 146 0 1 0.2 0.2 {layer=8}
T {matched to xm6} 511 332 0 0 0.2 0.2 {}
T {152 uA, vds 0.74 V} 511 344 0 0 0.2 0.2 {layer=8}
T {160 uA at 0.7 uA/um: vdsat leaves room
at 1.2 V out (ff hot); short l keeps
the gate above 0.25 V (ss cold)} 1489 332 0 1 0.2 0.2 {}
T {152 uA, vds 0.74 V} 1489 368 0 1 0.2 0.2 {layer=8}
T {matched to xm8} 511 532 0 0 0.2 0.2 {}
T {152 uA, vds 0.59 V} 511 544 0 0 0.2 0.2 {layer=8}
T {160 uA at 2 uA/um, room at 0.41 V out hot} 1489 532 0 1 0.2 0.2 {}
T {152 uA, vds 0.59 V} 1489 544 0 1 0.2 0.2 {layer=8}
T {matched to xm10} 511 732 0 0 0.2 0.2 {}
T {115 uA, vds 0.21 V} 511 744 0 0 0.2 0.2 {layer=8}
T {fixed 120 uA share} 1489 732 0 1 0.2 0.2 {}
T {115 uA, vds 0.21 V} 1489 744 0 1 0.2 0.2 {layer=8}
T {matched to xm12} 211 732 0 0 0.2 0.2 {}
T {37 uA, vds 0.21 V} 211 744 0 0 0.2 0.2 {layer=8}
T {quarter of the sink,
steered by the cmfb} 1789 732 0 1 0.2 0.2 {}
T {37 uA, vds 0.21 V} 1789 757 0 1 0.2 0.2 {layer=8}
T {1.54 V} 770 186 0 0 0.2 0.2 {layer=8}
T {1.54 V} 1534 205 0 0 0.2 0.2 {layer=8}
T {0.80 V} 430 405 0 0 0.2 0.2 {layer=8}
T {0.80 V} 1534 405 0 0 0.2 0.2 {layer=8}
T {0.21 V} 430 605 0 0 0.2 0.2 {layer=8}
T {0.21 V} 1534 605 0 0 0.2 0.2 {layer=8}
T {0.47 V} 1010 786 0 0 0.2 0.2 {layer=8}
T {1.8 V} 20 4 0 0 0.2 0.2 {layer=8}
T {0.72 V} 20 94 0 0 0.2 0.2 {layer=8}
T {0.85 V} 20 304 0 0 0.2 0.2 {layer=8}
T {0.85 V} 20 334 0 0 0.2 0.2 {layer=8}
T {0.93 V} 20 504 0 0 0.2 0.2 {layer=8}
T {0.93 V} 20 534 0 0 0.2 0.2 {layer=8}
T {0.70 V} 20 704 0 0 0.2 0.2 {layer=8}
T {0.70 V} 20 754 0 0 0.2 0.2 {layer=8}
T {1.20 V} 20 814 0 0 0.2 0.2 {layer=8}
T {1.20 V} 20 854 0 0 0.2 0.2 {layer=8}
N 0 0 500 0 {lab=vdd}
N 500 0 1500 0 {lab=vdd}
N 500 0 500 60 {lab=vdd}
N 1500 0 1500 60 {lab=vdd}
N 500 120 500 200 {lab=foldn}
N 500 200 500 270 {lab=foldn}
N 500 330 500 400 {lab=outn}
N 500 400 500 470 {lab=outn}
N 500 530 500 600 {lab=sinkn}
N 500 600 500 670 {lab=sinkn}
N 500 730 500 1020 {lab=vss}
N 1500 120 1500 200 {lab=foldp}
N 1500 200 1500 270 {lab=foldp}
N 1500 330 1500 400 {lab=outp}
N 1500 400 1500 470 {lab=outp}
N 1500 530 1500 600 {lab=sinkp}
N 1500 600 1500 670 {lab=sinkp}
N 1500 730 1500 1020 {lab=vss}
N 500 200 850 200 {lab=foldn}
N 850 200 850 670 {lab=foldn}
N 1150 200 1500 200 {lab=foldp}
N 1150 200 1150 670 {lab=foldp}
N 1500 200 2000 200 {lab=foldp}
N 420 400 500 400 {lab=outn}
N 1500 400 2000 400 {lab=outp}
N 200 600 500 600 {lab=sinkn}
N 200 600 200 670 {lab=sinkn}
N 1500 600 1800 600 {lab=sinkp}
N 1800 600 2000 600 {lab=sinkp}
N 1800 600 1800 670 {lab=sinkp}
N 200 730 200 1020 {lab=vss}
N 1800 730 1800 1020 {lab=vss}
N 850 730 850 800 {lab=tail}
N 1150 730 1150 800 {lab=tail}
N 850 800 1000 800 {lab=tail}
N 1000 800 1150 800 {lab=tail}
N 1000 800 1000 870 {lab=tail}
N 1000 930 1000 1020 {lab=vss}
N 0 1020 200 1020 {lab=vss}
N 200 1020 500 1020 {lab=vss}
N 500 1020 1000 1020 {lab=vss}
N 1000 1020 1160 1020 {lab=vss}
N 1160 1020 1500 1020 {lab=vss}
N 1500 1020 1800 1020 {lab=vss}
N 0 90 460 90 {lab=vbp}
N 0 300 460 300 {lab=gpcn}
N 0 500 460 500 {lab=gncn}
N 0 700 160 700 {lab=cmfb_in}
N 500 90 590 90 {lab=vdd}
N 500 300 590 300 {lab=foldn}
N 500 500 590 500 {lab=vss}
N 500 700 590 700 {lab=vss}
N 200 700 290 700 {lab=vss}
N 1500 90 1410 90 {lab=vdd}
N 1500 300 1410 300 {lab=foldp}
N 1500 500 1410 500 {lab=vss}
N 1500 700 1410 700 {lab=vss}
N 1800 700 1710 700 {lab=vss}
N 850 700 940 700 {lab=vss}
N 1150 700 1060 700 {lab=vss}
N 1000 900 1090 900 {lab=vss}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 1020 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 820 0 1 {name=p3 lab=inp}
C {iopin.sym} 0 860 0 1 {name=p4 lab=inn}
C {iopin.sym} 2000 400 0 0 {name=p5 lab=outp}
C {iopin.sym} 2000 440 0 0 {name=p6 lab=outn}
C {iopin.sym} 0 760 0 1 {name=p7 lab=vbn}
C {iopin.sym} 0 90 0 1 {name=p8 lab=vbp}
C {iopin.sym} 0 700 0 1 {name=p9 lab=cmfb_in}
C {iopin.sym} 2000 200 0 0 {name=p10 lab=foldp}
C {iopin.sym} 2000 240 0 0 {name=p11 lab=foldn}
C {iopin.sym} 2000 600 0 0 {name=p12 lab=sinkp}
C {iopin.sym} 2000 640 0 0 {name=p13 lab=sinkn}
C {iopin.sym} 0 340 0 1 {name=p14 lab=gpcp}
C {iopin.sym} 0 300 0 1 {name=p15 lab=gpcn}
C {iopin.sym} 0 540 0 1 {name=p16 lab=gncp}
C {iopin.sym} 0 500 0 1 {name=p17 lab=gncn}
C {sky130_fd_pr/nfet_01v8.sym} 830 700 0 0 {name=m1 W=150 L=1 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1170 700 0 1 {name=m2 W=150 L=1 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 900 0 0 {name=m3 W=100 L=1 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1520 90 0 1 {name=m4 W=860 L=1 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 90 0 0 {name=m5 W=860 L=1 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1520 300 0 1 {name=m6 W=240 L=0.15 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 300 0 0 {name=m7 W=240 L=0.15 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 500 0 1 {name=m8 W=80 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 500 0 0 {name=m9 W=80 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 700 0 1 {name=m10 W=60 L=1 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 700 0 0 {name=m11 W=60 L=1 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 700 0 1 {name=m12 W=20 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 700 0 0 {name=m13 W=20 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 810 700 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 1190 700 0 1 {name=l2 lab=inn}
C {lab_pin.sym} 960 900 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} 460 700 0 0 {name=l4 lab=vbn}
C {lab_pin.sym} 1540 700 0 1 {name=l5 lab=vbn}
C {lab_pin.sym} 1540 90 0 1 {name=l6 lab=vbp}
C {lab_pin.sym} 1540 300 0 1 {name=l7 lab=gpcp}
C {lab_pin.sym} 1540 500 0 1 {name=l8 lab=gncp}
C {lab_pin.sym} 1840 700 0 1 {name=l9 lab=cmfb_in}
C {lab_pin.sym} 420 400 0 0 {name=l10 lab=outn}
C {lab_wire.sym} 760 200 0 0 {name=l11 lab=foldn}
C {lab_wire.sym} 420 600 0 0 {name=l12 lab=sinkn}
C {lab_wire.sym} 940 800 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 590 90 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 590 300 0 1 {name=l15 lab=foldn}
C {lab_pin.sym} 590 500 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 590 700 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 290 700 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1410 90 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1410 300 0 0 {name=l20 lab=foldp}
C {lab_pin.sym} 1410 500 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1410 700 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1710 700 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 940 700 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1060 700 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1090 900 0 1 {name=l26 lab=vss}
