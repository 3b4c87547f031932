v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boota_booster_p: nmos-input folded-cascode gain booster for the amp's pmos cascodes} 0 -150 0 0 0.5 0.5 {}
T {orange: typical operating point, tt, 1.8 V, 27 C (branch currents, node levels)} 0 -90 0 0 0.2 0.2 {layer=21}
T {24 uA from vbn at 2 uA/um} 410 480 0 0 0.2 0.2 {}
T {holds the tail drain still at 4 uA/um, as the amp's nmos cascodes} 410 390 0 0 0.2 0.2 {}
T {l 0.5, low vgs: tail 0.3 V up, in near vrefp} 190 240 0 0 0.2 0.2 {}
T {matched to xin1, gate at vrefp} 470 325 0 0 0.2 0.2 {}
T {matched to xsrc1} 860 70 0 1 0.2 0.2 {}
T {matched to xcasp1} 860 220 0 1 0.2 0.2 {}
T {mirror diode, matched to xmir1} 860 480 0 1 0.2 0.2 {}
T {20 uA from vbp at the core's density} 1310 70 0 0 0.2 0.2 {}
T {8 uA folded, l 0.15 keeps it on near vdd at ss cold} 1310 220 0 0 0.2 0.2 {}
T {mirror output, lets out fall to 0.25 V at ss cold} 1310 480 0 0 0.2 0.2 {}
T {0.59 pF: loop ugb near 35 to 65 MHz, below the fold pole} 1665 530 0 1 0.2 0.2 {}
T {1.8 V} 8 -16 0 0 0.2 0.2 {layer=21}
T {0.72 V} 8 52 0 0 0.2 0.2 {layer=21}
T {0.79 V} 8 102 0 0 0.2 0.2 {layer=21}
T {1.54 V} 8 152 0 0 0.2 0.2 {layer=21}
T {1.54 V} 10 284 0 0 0.2 0.2 {layer=21}
T {0.98 V} 10 384 0 0 0.2 0.2 {layer=21}
T {0.70 V} 10 474 0 0 0.2 0.2 {layer=21}
T {0.85 V} 1740 284 0 0 0.2 0.2 {layer=21}
T {11.5 uA} 186 190 0 0 0.2 0.2 {layer=21}
T {11.6 uA} 434 190 0 1 0.2 0.2 {layer=21}
T {0.78 V} 225 337 0 1 0.2 0.2 {layer=21}
T {23.2 uA} 316 436 0 0 0.2 0.2 {layer=21}
T {0.21 V} 245 443 0 1 0.2 0.2 {layer=21}
T {1.53 V} 805 135 0 0 0.2 0.2 {layer=21}
T {18.5 uA} 965 152 0 0 0.2 0.2 {layer=21}
T {0.70 V} 965 305 0 0 0.2 0.2 {layer=21}
T {6.9 uA} 965 420 0 0 0.2 0.2 {layer=21}
T {1.55 V} 1210 120 0 0 0.2 0.2 {layer=21}
T {18.5 uA} 1195 152 0 1 0.2 0.2 {layer=21}
T {7.0 uA} 1195 420 0 1 0.2 0.2 {layer=21}
N 0 0 870 0 {lab=vdd}
N 870 0 960 0 {lab=vdd}
N 960 0 1200 0 {lab=vdd}
N 1200 0 1290 0 {lab=vdd}
N 0 660 310 660 {lab=vss}
N 310 660 400 660 {lab=vss}
N 400 660 460 660 {lab=vss}
N 460 660 540 660 {lab=vss}
N 540 660 620 660 {lab=vss}
N 620 660 700 660 {lab=vss}
N 700 660 780 660 {lab=vss}
N 780 660 870 660 {lab=vss}
N 870 660 960 660 {lab=vss}
N 960 660 1200 660 {lab=vss}
N 1200 660 1290 660 {lab=vss}
N 1290 660 1680 660 {lab=vss}
N 0 300 140 300 {lab=in}
N 180 270 180 130 {lab=fold1}
N 180 300 260 300 {lab=vss}
N 440 300 360 300 {lab=vss}
N 440 270 440 130 {lab=fold2}
N 440 130 960 130 {lab=fold2}
N 180 330 180 350 {lab=tail}
N 440 330 440 350 {lab=tail}
N 180 350 310 350 {lab=tail}
N 310 350 440 350 {lab=tail}
N 310 370 310 350 {lab=tail}
N 0 400 270 400 {lab=vcn}
N 310 400 400 400 {lab=vss}
N 400 400 400 490 {lab=vss}
N 310 430 310 460 {lab=tailsink}
N 0 490 270 490 {lab=vbn}
N 310 520 310 660 {lab=vss}
N 310 490 400 490 {lab=vss}
N 400 490 400 660 {lab=vss}
N 960 50 960 0 {lab=vdd}
N 960 80 870 80 {lab=vdd}
N 870 80 870 0 {lab=vdd}
N 960 110 960 130 {lab=fold2}
N 960 130 960 170 {lab=fold2}
N 960 170 960 200 {lab=fold2}
N 960 230 870 230 {lab=fold2}
N 870 230 870 170 {lab=fold2}
N 870 170 960 170 {lab=fold2}
N 960 260 960 300 {lab=diode}
N 960 300 960 460 {lab=diode}
N 960 300 1060 300 {lab=diode}
N 1060 300 1060 490 {lab=diode}
N 1000 490 1060 490 {lab=diode}
N 1060 490 1160 490 {lab=diode}
N 960 520 960 660 {lab=vss}
N 960 490 870 490 {lab=vss}
N 870 490 870 660 {lab=vss}
N 1000 80 1160 80 {lab=vbp}
N 1000 230 1160 230 {lab=vcp}
N 1200 50 1200 0 {lab=vdd}
N 1200 80 1290 80 {lab=vdd}
N 1290 80 1290 0 {lab=vdd}
N 1200 110 1200 130 {lab=fold1}
N 1200 130 1200 170 {lab=fold1}
N 1200 170 1200 200 {lab=fold1}
N 1200 130 1160 130 {lab=fold1}
N 1200 230 1290 230 {lab=fold1}
N 1290 230 1290 170 {lab=fold1}
N 1290 170 1200 170 {lab=fold1}
N 1200 260 1200 300 {lab=out}
N 1200 300 1200 460 {lab=out}
N 1200 300 1680 300 {lab=out}
N 1680 300 1840 300 {lab=out}
N 1200 520 1200 660 {lab=vss}
N 1200 490 1290 490 {lab=vss}
N 1290 490 1290 660 {lab=vss}
N 1680 300 1680 410 {lab=out}
N 1680 470 1680 660 {lab=vss}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 660 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 300 0 1 {name=p3 lab=in}
C {iopin.sym} 0 150 0 1 {name=p4 lab=ref}
C {iopin.sym} 1840 300 0 0 {name=p5 lab=out}
C {iopin.sym} 0 490 0 1 {name=p6 lab=vbn}
C {iopin.sym} 0 60 0 1 {name=p7 lab=vbp}
C {iopin.sym} 0 400 0 1 {name=p8 lab=vcn}
C {iopin.sym} 0 110 0 1 {name=p9 lab=vcp}
C {sky130_fd_pr/nfet_01v8.sym} 290 490 0 0 {name=tail W=12 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 290 400 0 0 {name=tailcas W=6 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 300 0 0 {name=in1 W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 1 {name=in2 W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 80 0 1 {name=src2 W=62 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 80 0 0 {name=src1 W=62 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 230 0 1 {name=casp2 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 230 0 0 {name=casp1 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 490 0 1 {name=mir2 W=3 L=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 490 0 0 {name=mir1 W=3 L=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 440 0 0 {name=comp model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 300 0 1 {name=l1 lab=ref}
C {lab_pin.sym} 180 130 0 0 {name=l2 lab=fold1}
C {lab_pin.sym} 1160 130 0 0 {name=l3 lab=fold1}
C {lab_pin.sym} 260 300 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 360 300 0 0 {name=l5 lab=vss}
C {lab_wire.sym} 1100 80 0 0 {name=l6 lab=vbp}
C {lab_wire.sym} 1100 230 0 0 {name=l7 lab=vcp}
C {lab_wire.sym} 260 350 0 0 {name=l8 lab=tail}
C {lab_wire.sym} 310 455 0 0 {name=l9 lab=tailsink}
C {lab_wire.sym} 800 130 0 0 {name=l10 lab=fold2}
C {lab_wire.sym} 1040 300 0 0 {name=l11 lab=diode}
