v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boota_booster_n: pmos-input folded-cascode gain booster for the amp's nmos cascodes} 0 -150 0 0 0.5 0.5 {}
T {orange: typical operating point, tt, 1.8 V, 27 C (branch currents, node levels)} 0 -90 0 0 0.2 0.2 {layer=21}
T {20 uA from vbp at the core's density} 320 116 0 0 0.2 0.2 {}
T {l 0.15 for low vsg, tail 0.4 V above vrefn} 190 238 0 0 0.2 0.2 {}
T {matched to xin1, gate at vrefn} 470 225 0 0 0.2 0.2 {}
T {mirror diode, matched to xmir1} 800 70 0 1 0.2 0.2 {}
T {matched to xcasp1} 800 190 0 1 0.2 0.2 {}
T {matched to xcasn1} 770 335 0 1 0.2 0.2 {}
T {matched to xsink1} 800 480 0 1 0.2 0.2 {}
T {mirror output, l 0.35 keeps its pole above the loop's ugb} 1280 70 0 0 0.2 0.2 {}
T {mirror cascode at 0.3 uA/um, low vsg leaves the mirror room} 1280 190 0 0 0.2 0.2 {}
T {10 uA folded at 4 uA/um, as the amp's nmos cascodes} 1280 335 0 0 0.2 0.2 {}
T {20 uA from vbn at the 2 uA/um sink density} 1280 480 0 0 0.2 0.2 {}
T {0.2 pF: loop ugb near 45 to 75 MHz, above 1.2x the closed-loop bandwidth} 1605 530 0 1 0.2 0.2 {}
T {1.8 V} 8 -16 0 0 0.2 0.2 {layer=21}
T {0.72 V} 10 64 0 0 0.2 0.2 {layer=21}
T {0.21 V} 10 184 0 0 0.2 0.2 {layer=21}
T {0.21 V} 8 272 0 0 0.2 0.2 {layer=21}
T {0.79 V} 8 322 0 0 0.2 0.2 {layer=21}
T {0.98 V} 8 372 0 0 0.2 0.2 {layer=21}
T {0.70 V} 8 422 0 0 0.2 0.2 {layer=21}
T {0.93 V} 1680 254 0 0 0.2 0.2 {layer=21}
T {18.6 uA} 305 122 0 1 0.2 0.2 {layer=21}
T {0.89 V} 225 137 0 1 0.2 0.2 {layer=21}
T {9.3 uA} 186 300 0 0 0.2 0.2 {layer=21}
T {9.3 uA} 434 300 0 1 0.2 0.2 {layer=21}
T {0.19 V} 705 414 0 0 0.2 0.2 {layer=21}
T {1.45 V} 850 127 0 1 0.2 0.2 {layer=21}
T {9.9 uA} 905 120 0 0 0.2 0.2 {layer=21}
T {0.75 V} 905 276 0 0 0.2 0.2 {layer=21}
T {19.2 uA} 905 425 0 0 0.2 0.2 {layer=21}
T {1.47 V} 1195 127 0 0 0.2 0.2 {layer=21}
T {9.9 uA} 1135 120 0 1 0.2 0.2 {layer=21}
T {0.20 V} 1150 405 0 0 0.2 0.2 {layer=21}
T {19.2 uA} 1135 425 0 1 0.2 0.2 {layer=21}
N 0 0 310 0 {lab=vdd}
N 310 0 400 0 {lab=vdd}
N 400 0 810 0 {lab=vdd}
N 810 0 900 0 {lab=vdd}
N 900 0 1140 0 {lab=vdd}
N 1140 0 1230 0 {lab=vdd}
N 0 600 160 600 {lab=vss}
N 160 600 260 600 {lab=vss}
N 260 600 360 600 {lab=vss}
N 360 600 460 600 {lab=vss}
N 460 600 560 600 {lab=vss}
N 560 600 810 600 {lab=vss}
N 810 600 900 600 {lab=vss}
N 900 600 1140 600 {lab=vss}
N 1140 600 1230 600 {lab=vss}
N 1230 600 1620 600 {lab=vss}
N 0 80 270 80 {lab=vbp}
N 310 50 310 0 {lab=vdd}
N 310 80 400 80 {lab=vdd}
N 400 80 400 0 {lab=vdd}
N 310 110 310 150 {lab=tail}
N 180 150 270 150 {lab=tail}
N 270 150 310 150 {lab=tail}
N 310 150 350 150 {lab=tail}
N 350 150 440 150 {lab=tail}
N 180 170 180 150 {lab=tail}
N 180 200 270 200 {lab=tail}
N 270 200 270 150 {lab=tail}
N 440 170 440 150 {lab=tail}
N 440 200 350 200 {lab=tail}
N 350 200 350 150 {lab=tail}
N 0 200 140 200 {lab=in}
N 180 230 180 410 {lab=fold1}
N 440 230 440 410 {lab=fold2}
N 440 410 900 410 {lab=fold2}
N 900 50 900 0 {lab=vdd}
N 900 80 810 80 {lab=vdd}
N 810 80 810 0 {lab=vdd}
N 900 110 900 140 {lab=top2}
N 900 140 900 170 {lab=top2}
N 900 200 810 200 {lab=top2}
N 810 200 810 140 {lab=top2}
N 810 140 900 140 {lab=top2}
N 900 230 900 270 {lab=diode}
N 900 270 900 310 {lab=diode}
N 900 270 1000 270 {lab=diode}
N 1000 270 1000 80 {lab=diode}
N 940 80 1000 80 {lab=diode}
N 1000 80 1100 80 {lab=diode}
N 900 340 810 340 {lab=vss}
N 900 370 900 410 {lab=fold2}
N 900 410 900 460 {lab=fold2}
N 900 520 900 600 {lab=vss}
N 900 490 810 490 {lab=vss}
N 810 490 810 600 {lab=vss}
N 940 340 1100 340 {lab=vcn}
N 940 490 1100 490 {lab=vbn}
N 1140 50 1140 0 {lab=vdd}
N 1140 80 1230 80 {lab=vdd}
N 1230 80 1230 0 {lab=vdd}
N 1140 110 1140 140 {lab=top1}
N 1140 140 1140 170 {lab=top1}
N 1140 200 1230 200 {lab=top1}
N 1230 200 1230 140 {lab=top1}
N 1230 140 1140 140 {lab=top1}
N 1140 230 1140 270 {lab=out}
N 1140 270 1140 310 {lab=out}
N 1140 270 1620 270 {lab=out}
N 1620 270 1780 270 {lab=out}
N 1140 340 1230 340 {lab=vss}
N 1140 370 1140 410 {lab=fold1}
N 1140 410 1140 460 {lab=fold1}
N 1140 410 1100 410 {lab=fold1}
N 1140 520 1140 600 {lab=vss}
N 1140 490 1230 490 {lab=vss}
N 1230 490 1230 600 {lab=vss}
N 1620 270 1620 410 {lab=out}
N 1620 470 1620 600 {lab=vss}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 600 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 200 0 1 {name=p3 lab=in}
C {iopin.sym} 0 280 0 1 {name=p4 lab=ref}
C {iopin.sym} 1780 270 0 0 {name=p5 lab=out}
C {iopin.sym} 0 430 0 1 {name=p6 lab=vbn}
C {iopin.sym} 0 80 0 1 {name=p7 lab=vbp}
C {iopin.sym} 0 380 0 1 {name=p8 lab=vcn}
C {iopin.sym} 0 330 0 1 {name=p9 lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} 290 80 0 0 {name=tail W=60 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 200 0 0 {name=in1 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 1 {name=in2 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 490 0 1 {name=sink2 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 490 0 0 {name=sink1 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 340 0 1 {name=casn2 W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 340 0 0 {name=casn1 W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 200 0 1 {name=casp2 W=30 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 200 0 0 {name=casp1 W=30 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 80 0 1 {name=mir2 W=6 L=0.35 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 80 0 0 {name=mir1 W=6 L=0.35 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 440 0 0 {name=comp model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 200 0 1 {name=l1 lab=ref}
C {lab_pin.sym} 180 410 0 0 {name=l2 lab=fold1}
C {lab_pin.sym} 1100 410 0 0 {name=l3 lab=fold1}
C {lab_pin.sym} 940 200 0 1 {name=l4 lab=vcp}
C {lab_pin.sym} 1100 200 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} 810 340 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 1230 340 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 1040 340 0 0 {name=l8 lab=vcn}
C {lab_wire.sym} 1040 490 0 0 {name=l9 lab=vbn}
C {lab_wire.sym} 260 150 0 0 {name=l10 lab=tail}
C {lab_wire.sym} 700 410 0 0 {name=l11 lab=fold2}
C {lab_wire.sym} 890 140 0 0 {name=l12 lab=top2}
C {lab_wire.sym} 1190 140 0 0 {name=l13 lab=top1}
C {lab_wire.sym} 980 270 0 0 {name=l14 lab=diode}
