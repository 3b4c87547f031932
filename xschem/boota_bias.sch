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
T {p replica level generator} 0 -40 0 0 0.25 0.25 {}
T {n replica of the output stack} 0 -20 0 0 0.25 0.25 {}
T {p replica of the output stack} 0 0 0 0 0.25 0.25 {}
T {wire loads} 0 20 0 0 0.25 0.25 {}
C {iopin.sym} -200 80 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 120 0 0 {name=p3 lab=vbn}
C {iopin.sym} -200 140 0 0 {name=p4 lab=vbp}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vcn}
C {iopin.sym} -200 180 0 0 {name=p6 lab=vcp}
C {iopin.sym} -200 200 0 0 {name=p7 lab=vrefn}
C {iopin.sym} -200 220 0 0 {name=p8 lab=vrefp}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=mcore W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 110 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} 180 140 0 1 {name=l2 lab=vbn}
C {lab_pin.sym} 220 170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 140 0 0 {name=l4 lab=vss}
T {20 uA at 2 uA/um, the density of every vbn sink} 290 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=mcorek W=40 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 110 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 880 140 0 1 {name=l6 lab=vbn}
C {lab_pin.sym} 920 170 0 0 {name=l7 lab=nres}
C {lab_pin.sym} 920 140 0 0 {name=l8 lab=vss}
T {four times xmcore, so gm is 1/R} 990 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 140 0 0 {name=rcore W=0.69 L=6.3 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l9 lab=nres}
C {lab_pin.sym} 1600 110 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1580 140 0 1 {name=l11 lab=vss}
T {sets gm of xmcore, tracks the poly resistors nothing else uses} 1690 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 140 0 0 {name=mcorep1 W=62 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 2280 140 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 2320 110 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 2320 140 0 0 {name=l15 lab=vdd}
T {0.3 uA/um like the amp sources, so vbp gives them 260 uA} 2390 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=mcorep2 W=62 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 390 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 180 360 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 220 330 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 220 360 0 0 {name=l19 lab=vdd}
T {matched to xmcorep1} 290 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=msense W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l20 lab=kick}
C {lab_pin.sym} 880 360 0 1 {name=l21 lab=vbn}
C {lab_pin.sym} 920 390 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 920 360 0 0 {name=l23 lab=vss}
T {copy of the core sink, 8 uA once running, releases the kick at a quarter of that} 990 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 360 0 0 {name=msensep W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 390 0 0 {name=l24 lab=kick}
C {lab_pin.sym} 1580 360 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1620 330 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1620 360 0 0 {name=l27 lab=vdd}
T {weak pull-up, 0.2 uA at ss cold to 2.5 uA at ff hot, holds the kick on while the core is off} 1690 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 360 0 0 {name=mstart W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 330 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 2280 360 0 1 {name=l29 lab=kick}
C {lab_pin.sym} 2320 390 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 2320 360 0 0 {name=l31 lab=vss}
T {pushes vbn up while the core is off} 2390 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 580 0 0 {name=mkick W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 180 580 0 1 {name=l33 lab=kick}
C {lab_pin.sym} 220 610 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 220 580 0 0 {name=l35 lab=vss}
T {pulls vbp down at once, so the sources' 20 pF of gate does not wait on the core current} 290 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 580 0 0 {name=mcnsrc W=62 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 610 0 0 {name=l36 lab=vcn}
C {lab_pin.sym} 880 580 0 1 {name=l37 lab=vbp}
C {lab_pin.sym} 920 550 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 920 580 0 0 {name=l39 lab=vdd}
T {20 uA copy of the core} 990 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 580 0 0 {name=mcn W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l40 lab=vcn}
C {lab_pin.sym} 1580 580 0 1 {name=l41 lab=vcn}
C {lab_pin.sym} 1620 610 0 0 {name=l42 lab=cnres}
C {lab_pin.sym} 1620 580 0 0 {name=l43 lab=vss}
T {copy of the replica cascode at 4 uA/um, so vrefn is the drop on xrcn} 1690 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 580 0 0 {name=rcn W=0.69 L=22 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2300 610 0 0 {name=l44 lab=cnres}
C {lab_pin.sym} 2300 550 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 2280 580 0 1 {name=l46 lab=vss}
T {10.7 kOhm, sink vdsat plus 80 mV at tt, tracks vdsat through the constant-gm current} 2390 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=mcpsnk W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l47 lab=vcp}
C {lab_pin.sym} 180 800 0 1 {name=l48 lab=vbn}
C {lab_pin.sym} 220 830 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l50 lab=vss}
T {20 uA copy of the core} 290 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 800 0 0 {name=rcp W=0.69 L=25 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 900 830 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 900 770 0 0 {name=l52 lab=cpres}
C {lab_pin.sym} 880 800 0 1 {name=l53 lab=vss}
T {12 kOhm, source vdsat plus 105 mV at tt, 50 mV at ss cold, tracks vdsat through the constant-gm current} 990 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=mcp W=10 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l54 lab=vcp}
C {lab_pin.sym} 1580 800 0 1 {name=l55 lab=vcp}
C {lab_pin.sym} 1620 770 0 0 {name=l56 lab=cpres}
C {lab_pin.sym} 1620 800 0 0 {name=l57 lab=cpres}
T {copy of the replica cascode at 2 uA/um in its own well, so vrefp sits the drop on xrcp below vdd} 1690 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 800 0 0 {name=mcprsnk W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 770 0 0 {name=l58 lab=vcpr}
C {lab_pin.sym} 2280 800 0 1 {name=l59 lab=vbn}
C {lab_pin.sym} 2320 830 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 2320 800 0 0 {name=l61 lab=vss}
T {20 uA copy of the core} 2390 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1020 0 0 {name=rcpr W=0.69 L=30 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 200 1050 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 200 990 0 0 {name=l63 lab=cprres}
C {lab_pin.sym} 180 1020 0 1 {name=l64 lab=vss}
T {14.6 kOhm, source vdsat plus 100 mV at ff 1.62 V cold, tracks vdsat through the constant-gm current} 290 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1020 0 0 {name=mcpr W=10 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1050 0 0 {name=l65 lab=vcpr}
C {lab_pin.sym} 880 1020 0 1 {name=l66 lab=vcpr}
C {lab_pin.sym} 920 990 0 0 {name=l67 lab=cprres}
C {lab_pin.sym} 920 1020 0 0 {name=l68 lab=cprres}
T {long l, so its vsg and the replica cascode's cancel at any vsd, and vrefp sits the drop on xrcpr below vdd} 990 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1020 0 0 {name=mrn W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 990 0 0 {name=l69 lab=vrefn}
C {lab_pin.sym} 1580 1020 0 1 {name=l70 lab=vbn}
C {lab_pin.sym} 1620 1050 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1620 1020 0 0 {name=l72 lab=vss}
T {sink at the amp's 2 uA/um and length} 1690 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1020 0 0 {name=mrncas W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 990 0 0 {name=l73 lab=nrtop}
C {lab_pin.sym} 2280 1020 0 1 {name=l74 lab=vcn}
C {lab_pin.sym} 2320 1050 0 0 {name=l75 lab=vrefn}
C {lab_pin.sym} 2320 1020 0 0 {name=l76 lab=vss}
T {cascode at the amp's 4 uA/um and length} 2390 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1240 0 0 {name=mrnload W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l77 lab=nrtop}
C {lab_pin.sym} 180 1240 0 1 {name=l78 lab=nrtop}
C {lab_pin.sym} 220 1210 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 220 1240 0 0 {name=l80 lab=vdd}
T {diode top, passes the replica current} 290 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1240 0 0 {name=mrp W=80 L=1 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l81 lab=vrefp}
C {lab_pin.sym} 880 1240 0 1 {name=l82 lab=vbp}
C {lab_pin.sym} 920 1210 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 920 1240 0 0 {name=l84 lab=vdd}
T {source at the amp's 0.3 uA/um and length} 990 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1240 0 0 {name=mrpcas W=12 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l85 lab=prbot}
C {lab_pin.sym} 1580 1240 0 1 {name=l86 lab=vcpr}
C {lab_pin.sym} 1620 1210 0 0 {name=l87 lab=vrefp}
C {lab_pin.sym} 1620 1240 0 0 {name=l88 lab=vrefp}
T {long l matched to xmcpr, so its vsg does not move with its vsd and vrefp follows vdd} 1690 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1240 0 0 {name=mrpload W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1210 0 0 {name=l89 lab=prbot}
C {lab_pin.sym} 2280 1240 0 1 {name=l90 lab=prbot}
C {lab_pin.sym} 2320 1270 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2320 1240 0 0 {name=l92 lab=vss}
T {diode bottom, passes the replica current} 2390 1230 0 0 0.2 0.2 {}
C {capa.sym} 200 1460 0 0 {name=cwvbn m=1 value=30f}
C {lab_pin.sym} 200 1430 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} 200 1490 0 0 {name=l94 lab=vss}
T {estimated wire load, runs to every sink} 290 1450 0 0 0.2 0.2 {}
C {capa.sym} 900 1460 0 0 {name=cwvbp m=1 value=30f}
C {lab_pin.sym} 900 1430 0 0 {name=l95 lab=vbp}
C {lab_pin.sym} 900 1490 0 0 {name=l96 lab=vss}
T {estimated wire load, runs to every source} 990 1450 0 0 0.2 0.2 {}
C {capa.sym} 1600 1460 0 0 {name=cwvcn m=1 value=10f}
C {lab_pin.sym} 1600 1430 0 0 {name=l97 lab=vcn}
C {lab_pin.sym} 1600 1490 0 0 {name=l98 lab=vss}
T {estimated wire load} 1690 1450 0 0 0.2 0.2 {}
C {capa.sym} 2300 1460 0 0 {name=cwvcp m=1 value=10f}
C {lab_pin.sym} 2300 1430 0 0 {name=l99 lab=vcp}
C {lab_pin.sym} 2300 1490 0 0 {name=l100 lab=vss}
T {estimated wire load} 2390 1450 0 0 0.2 0.2 {}
C {capa.sym} 200 1680 0 0 {name=cwvrefn m=1 value=10f}
C {lab_pin.sym} 200 1650 0 0 {name=l101 lab=vrefn}
C {lab_pin.sym} 200 1710 0 0 {name=l102 lab=vss}
T {estimated wire load} 290 1670 0 0 0.2 0.2 {}
C {capa.sym} 900 1680 0 0 {name=cwvrefp m=1 value=10f}
C {lab_pin.sym} 900 1650 0 0 {name=l103 lab=vrefp}
C {lab_pin.sym} 900 1710 0 0 {name=l104 lab=vss}
T {estimated wire load} 990 1670 0 0 0.2 0.2 {}
