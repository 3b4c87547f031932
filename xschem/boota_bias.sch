v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boota_bias: typed out by tools/cir2sch.py from cells/boota_bias.cir; edit that file, not this one} 0 -160 0 0 0.4 0.4 {}
T {constant-gm core} 0 -120 0 0 0.25 0.25 {}
T {start-up} 0 -100 0 0 0.25 0.25 {}
T {vcn generator} 0 -80 0 0 0.25 0.25 {}
T {vcp generator} 0 -60 0 0 0.25 0.25 {}
T {n replica of the output stack} 0 -40 0 0 0.25 0.25 {}
T {p replica of the output stack} 0 -20 0 0 0.25 0.25 {}
T {wire loads} 0 0 0 0 0.25 0.25 {}
C {iopin.sym} -200 60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 100 0 0 {name=p3 lab=vbn}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vbp}
C {iopin.sym} -200 140 0 0 {name=p5 lab=vcn}
C {iopin.sym} -200 160 0 0 {name=p6 lab=vcp}
C {iopin.sym} -200 180 0 0 {name=p7 lab=vrefn}
C {iopin.sym} -200 200 0 0 {name=p8 lab=vrefp}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=mcore W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} 180 120 0 1 {name=l2 lab=vbn}
C {lab_pin.sym} 220 150 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 120 0 0 {name=l4 lab=vss}
T {20 uA at 2 uA/um, the density of every vbn sink} 290 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=mcorek W=40 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 880 120 0 1 {name=l6 lab=vbn}
C {lab_pin.sym} 920 150 0 0 {name=l7 lab=nres}
C {lab_pin.sym} 920 120 0 0 {name=l8 lab=vss}
T {four times xmcore, so gm is 1/R} 990 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 120 0 0 {name=rcore W=0.69 L=6.3 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1600 150 0 0 {name=l9 lab=nres}
C {lab_pin.sym} 1600 90 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1580 120 0 1 {name=l11 lab=vss}
T {sets gm of xmcore, tracks the poly resistors nothing else uses} 1690 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 120 0 0 {name=mcorep1 W=31 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 150 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 2280 120 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 2320 90 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 2320 120 0 0 {name=l15 lab=vdd}
T {0.65 uA/um like the amp sources, so vbp gives them 260 uA} 2390 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 340 0 0 {name=mcorep2 W=31 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 180 340 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 220 310 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 220 340 0 0 {name=l19 lab=vdd}
T {matched to xmcorep1} 290 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 340 0 0 {name=msense W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l20 lab=sense}
C {lab_pin.sym} 880 340 0 1 {name=l21 lab=vbp}
C {lab_pin.sym} 920 310 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 920 340 0 0 {name=l23 lab=vdd}
T {strong pull-up, sense stays at vdd once vbp is a running level} 990 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 340 0 0 {name=msensen W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 310 0 0 {name=l24 lab=sense}
C {lab_pin.sym} 1580 340 0 1 {name=l25 lab=vbp}
C {lab_pin.sym} 1620 370 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1620 340 0 0 {name=l27 lab=vss}
T {weak, so the threshold sits above vbp at ff 1.98 V hot} 1690 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 340 0 0 {name=mstart W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 2280 340 0 1 {name=l29 lab=sense}
C {lab_pin.sym} 2320 310 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 2320 340 0 0 {name=l31 lab=vdd}
T {kicks vbn up while the core is off, off below 1 pA once running} 2390 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 560 0 0 {name=mcnsrc W=31 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 590 0 0 {name=l32 lab=vcn}
C {lab_pin.sym} 180 560 0 1 {name=l33 lab=vbp}
C {lab_pin.sym} 220 530 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 220 560 0 0 {name=l35 lab=vdd}
T {20 uA copy of the core} 290 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 560 0 0 {name=mcn W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 530 0 0 {name=l36 lab=vcn}
C {lab_pin.sym} 880 560 0 1 {name=l37 lab=vcn}
C {lab_pin.sym} 920 590 0 0 {name=l38 lab=cnres}
C {lab_pin.sym} 920 560 0 0 {name=l39 lab=vss}
T {copy of the replica cascode at 4 uA/um, so vrefn is the drop on xrcn} 990 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 560 0 0 {name=rcn W=0.69 L=19.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1600 590 0 0 {name=l40 lab=cnres}
C {lab_pin.sym} 1600 530 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1580 560 0 1 {name=l42 lab=vss}
T {9.5 kOhm, sink vdsat plus 70 mV at tt, tracks vdsat through the constant-gm current} 1690 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 560 0 0 {name=mcpsnk W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 530 0 0 {name=l43 lab=vcp}
C {lab_pin.sym} 2280 560 0 1 {name=l44 lab=vbn}
C {lab_pin.sym} 2320 590 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 2320 560 0 0 {name=l46 lab=vss}
T {20 uA copy of the core} 2390 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 780 0 0 {name=rcp W=0.69 L=25 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 200 810 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 200 750 0 0 {name=l48 lab=cpres}
C {lab_pin.sym} 180 780 0 1 {name=l49 lab=vss}
T {12 kOhm, source vdsat plus 105 mV at tt, 50 mV at ss cold, tracks vdsat through the constant-gm current} 290 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 780 0 0 {name=mcp W=10 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 810 0 0 {name=l50 lab=vcp}
C {lab_pin.sym} 880 780 0 1 {name=l51 lab=vcp}
C {lab_pin.sym} 920 750 0 0 {name=l52 lab=cpres}
C {lab_pin.sym} 920 780 0 0 {name=l53 lab=cpres}
T {copy of the replica cascode at 2 uA/um in its own well, so vrefp sits the drop on xrcp below vdd} 990 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=mrn W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l54 lab=vrefn}
C {lab_pin.sym} 1580 780 0 1 {name=l55 lab=vbn}
C {lab_pin.sym} 1620 810 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1620 780 0 0 {name=l57 lab=vss}
T {sink at the amp's 2 uA/um and length} 1690 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 780 0 0 {name=mrncas W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 750 0 0 {name=l58 lab=nrtop}
C {lab_pin.sym} 2280 780 0 1 {name=l59 lab=vcn}
C {lab_pin.sym} 2320 810 0 0 {name=l60 lab=vrefn}
C {lab_pin.sym} 2320 780 0 0 {name=l61 lab=vss}
T {cascode at the amp's 4 uA/um and length} 2390 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=mrnload W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l62 lab=nrtop}
C {lab_pin.sym} 180 1000 0 1 {name=l63 lab=nrtop}
C {lab_pin.sym} 220 970 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l65 lab=vdd}
T {diode top, passes the replica current} 290 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=mrp W=40 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l66 lab=vrefp}
C {lab_pin.sym} 880 1000 0 1 {name=l67 lab=vbp}
C {lab_pin.sym} 920 970 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 920 1000 0 0 {name=l69 lab=vdd}
T {source at the amp's 0.65 uA/um and length} 990 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=mrpcas W=12 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 0 {name=l70 lab=prbot}
C {lab_pin.sym} 1580 1000 0 1 {name=l71 lab=vcp}
C {lab_pin.sym} 1620 970 0 0 {name=l72 lab=vrefp}
C {lab_pin.sym} 1620 1000 0 0 {name=l73 lab=vrefp}
T {cascode at the amp's 2 uA/um, source-tied well like the amp} 1690 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1000 0 0 {name=mrpload W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 970 0 0 {name=l74 lab=prbot}
C {lab_pin.sym} 2280 1000 0 1 {name=l75 lab=prbot}
C {lab_pin.sym} 2320 1030 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 2320 1000 0 0 {name=l77 lab=vss}
T {diode bottom, passes the replica current} 2390 990 0 0 0.2 0.2 {}
C {capa.sym} 200 1220 0 0 {name=cwvbn m=1 value=30f}
C {lab_pin.sym} 200 1190 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 200 1250 0 0 {name=l79 lab=vss}
T {estimated wire load, runs to every sink} 290 1210 0 0 0.2 0.2 {}
C {capa.sym} 900 1220 0 0 {name=cwvbp m=1 value=30f}
C {lab_pin.sym} 900 1190 0 0 {name=l80 lab=vbp}
C {lab_pin.sym} 900 1250 0 0 {name=l81 lab=vss}
T {estimated wire load, runs to every source} 990 1210 0 0 0.2 0.2 {}
C {capa.sym} 1600 1220 0 0 {name=cwvcn m=1 value=10f}
C {lab_pin.sym} 1600 1190 0 0 {name=l82 lab=vcn}
C {lab_pin.sym} 1600 1250 0 0 {name=l83 lab=vss}
T {estimated wire load} 1690 1210 0 0 0.2 0.2 {}
C {capa.sym} 2300 1220 0 0 {name=cwvcp m=1 value=10f}
C {lab_pin.sym} 2300 1190 0 0 {name=l84 lab=vcp}
C {lab_pin.sym} 2300 1250 0 0 {name=l85 lab=vss}
T {estimated wire load} 2390 1210 0 0 0.2 0.2 {}
C {capa.sym} 200 1440 0 0 {name=cwvrefn m=1 value=10f}
C {lab_pin.sym} 200 1410 0 0 {name=l86 lab=vrefn}
C {lab_pin.sym} 200 1470 0 0 {name=l87 lab=vss}
T {estimated wire load} 290 1430 0 0 0.2 0.2 {}
C {capa.sym} 900 1440 0 0 {name=cwvrefp m=1 value=10f}
C {lab_pin.sym} 900 1410 0 0 {name=l88 lab=vrefp}
C {lab_pin.sym} 900 1470 0 0 {name=l89 lab=vss}
T {estimated wire load} 990 1430 0 0 0.2 0.2 {}
