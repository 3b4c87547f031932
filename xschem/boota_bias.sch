v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boota_bias: constant-gm bias with start-up, cascode level generators and output-stack replicas} 0 -170 0 0 0.5 0.5 {}
T {orange: typical operating point, tt, 1.8 V, 27 C (branch currents, node levels)} 0 -110 0 0 0.2 0.2 {layer=21}
T {start-up} 160 -60 0 0 0.3 0.3 {}
T {constant-gm core} 780 -60 0 0 0.3 0.3 {}
T {vcn generator} 1230 -60 0 0 0.3 0.3 {}
T {vcp generator} 1580 -60 0 0 0.3 0.3 {}
T {vcpr generator (p replica level)} 1930 -60 0 0 0.3 0.3 {}
T {n replica} 2290 -60 0 0 0.3 0.3 {}
T {p replica} 2640 -60 0 0 0.3 0.3 {}
T {estimated wire loads} 2890 560 0 0 0.25 0.25 {}
T {weak pull-up, 0.2 uA (ss cold) to
2.5 uA (ff hot), holds the kick
on while the core is off} 210 135 0 0 0.2 0.2 {}
T {copy of the core sink, 8 uA when
running, releases the kick at a
quarter of that} 210 480 0 0 0.2 0.2 {}
T {pushes vbn up
while the core is off} 490 110 0 0 0.2 0.2 {}
T {pulls vbp down at once, so the
sources' 20 pF of gate does not
wait on the core current} 490 480 0 0 0.2 0.2 {}
T {0.3 uA/um like the amp sources,
so vbp gives them 260 uA} 790 140 0 1 0.2 0.2 {}
T {matched to xmcorep1} 1010 140 0 0 0.2 0.2 {}
T {20 uA at 2 uA/um, the density
of every vbn sink} 790 355 0 1 0.2 0.2 {}
T {four times xmcore,
so gm is 1/R} 1010 350 0 0 0.2 0.2 {}
T {sets gm of xmcore} 985 625 0 1 0.2 0.2 {}
T {20 uA copy of the core} 1310 140 0 0 0.2 0.2 {}
T {replica cascode copy at 4 uA/um,
so vrefn is the drop on xrcn} 1310 345 0 0 0.2 0.2 {}
T {10.7 kOhm: sink vdsat
plus 80 mV at tt, tracks
vdsat through the
constant-gm current} 1285 620 0 1 0.2 0.2 {}
T {12 kOhm: source vdsat plus
105 mV at tt and 50 mV at
ss cold, tracks vdsat through
the constant-gm current} 1765 45 0 0 0.2 0.2 {}
T {replica cascode copy at 2 uA/um
in its own well, so vrefp sits the
drop on xrcp below vdd} 1760 225 0 0 0.2 0.2 {}
T {20 uA copy of the core} 1660 505 0 0 0.2 0.2 {}
T {16.5 kOhm: source vdsat
plus 130 mV at ff, 1.62 V,
cold, for mismatch; tracks
vdsat through the
constant-gm current} 2115 45 0 0 0.2 0.2 {}
T {long l, so its vsg and the replica
cascode's cancel at any vsd; vrefp
sits the drop on xrcpr below vdd} 2110 225 0 0 0.2 0.2 {}
T {20 uA copy of the core} 2010 505 0 0 0.2 0.2 {}
T {diode top, passes the
replica current} 2360 140 0 0 0.2 0.2 {}
T {cascode at the amp's
4 uA/um and length} 2450 385 0 0 0.2 0.2 {}
T {sink at the amp's
2 uA/um and length} 2450 565 0 0 0.2 0.2 {}
T {source at the amp's
0.3 uA/um and length} 2800 85 0 0 0.2 0.2 {}
T {long l matched to xmcpr, its vsg
does not move with its vsd, so
vrefp follows vdd} 2810 235 0 0 0.2 0.2 {}
T {diode bottom, passes
the replica current} 2710 490 0 0 0.2 0.2 {}
T {1.8 V} 8 -16 0 0 0.2 0.2 {layer=21}
T {5 mV} 305 185 0 0 0.2 0.2 {layer=21}
T {0.70 V} 650 285 0 0 0.2 0.2 {layer=21}
T {19.3 uA} 810 200 0 0 0.2 0.2 {layer=21}
T {0.72 V} 955 145 0 0 0.2 0.2 {layer=21}
T {19.3 uA} 1010 250 0 0 0.2 0.2 {layer=21}
T {67 mV} 1010 500 0 0 0.2 0.2 {layer=21}
T {19.1 uA} 1310 250 0 0 0.2 0.2 {layer=21}
T {0.98 V} 1310 290 0 0 0.2 0.2 {layer=21}
T {0.21 V} 1310 500 0 0 0.2 0.2 {layer=21}
T {1.56 V} 1760 183 0 0 0.2 0.2 {layer=21}
T {0.79 V} 1660 330 0 0 0.2 0.2 {layer=21}
T {19.4 uA} 1660 400 0 0 0.2 0.2 {layer=21}
T {1.53 V} 2110 183 0 0 0.2 0.2 {layer=21}
T {0.41 V} 2010 330 0 0 0.2 0.2 {layer=21}
T {18.7 uA} 2010 400 0 0 0.2 0.2 {layer=21}
T {0.59 V} 2360 185 0 0 0.2 0.2 {layer=21}
T {18.0 uA} 2360 300 0 0 0.2 0.2 {layer=21}
T {0.21 V} 2360 480 0 0 0.2 0.2 {layer=21}
T {24.6 uA} 2710 350 0 0 0.2 0.2 {layer=21}
T {0.77 V} 2710 450 0 0 0.2 0.2 {layer=21}
T {1.54 V} 3425 165 0 1 0.2 0.2 {layer=21}
T {0.21 V} 3425 248 0 1 0.2 0.2 {layer=21}
T {0.79 V} 3425 308 0 1 0.2 0.2 {layer=21}
T {0.98 V} 3425 368 0 1 0.2 0.2 {layer=21}
T {0.72 V} 3425 428 0 1 0.2 0.2 {layer=21}
T {0.70 V} 3425 488 0 1 0.2 0.2 {layer=21}
N 0 0 200 0 {lab=vdd}
N 200 0 290 0 {lab=vdd}
N 290 0 480 0 {lab=vdd}
N 480 0 710 0 {lab=vdd}
N 710 0 800 0 {lab=vdd}
N 800 0 1000 0 {lab=vdd}
N 1000 0 1090 0 {lab=vdd}
N 1090 0 1300 0 {lab=vdd}
N 1300 0 1390 0 {lab=vdd}
N 1390 0 1650 0 {lab=vdd}
N 1650 0 2000 0 {lab=vdd}
N 2000 0 2350 0 {lab=vdd}
N 2350 0 2440 0 {lab=vdd}
N 2440 0 2700 0 {lab=vdd}
N 2700 0 2790 0 {lab=vdd}
N 0 700 80 700 {lab=vss}
N 80 700 200 700 {lab=vss}
N 200 700 290 700 {lab=vss}
N 290 700 480 700 {lab=vss}
N 480 700 570 700 {lab=vss}
N 570 700 710 700 {lab=vss}
N 710 700 800 700 {lab=vss}
N 800 700 1000 700 {lab=vss}
N 1000 700 1090 700 {lab=vss}
N 1090 700 1300 700 {lab=vss}
N 1300 700 1390 700 {lab=vss}
N 1390 700 1650 700 {lab=vss}
N 1650 700 1740 700 {lab=vss}
N 1740 700 2000 700 {lab=vss}
N 2000 700 2090 700 {lab=vss}
N 2090 700 2350 700 {lab=vss}
N 2350 700 2440 700 {lab=vss}
N 2440 700 2700 700 {lab=vss}
N 2700 700 2790 700 {lab=vss}
N 2790 700 2900 700 {lab=vss}
N 2900 700 2980 700 {lab=vss}
N 2980 700 3060 700 {lab=vss}
N 3060 700 3140 700 {lab=vss}
N 3140 700 3220 700 {lab=vss}
N 3220 700 3300 700 {lab=vss}
N 200 0 200 70 {lab=vdd}
N 200 100 290 100 {lab=vdd}
N 290 100 290 0 {lab=vdd}
N 160 100 80 100 {lab=vss}
N 80 100 80 700 {lab=vss}
N 200 130 200 200 {lab=kick}
N 200 200 200 550 {lab=kick}
N 200 200 300 200 {lab=kick}
N 300 200 400 200 {lab=kick}
N 400 200 440 200 {lab=kick}
N 400 200 400 580 {lab=kick}
N 400 580 440 580 {lab=kick}
N 200 610 200 700 {lab=vss}
N 200 580 290 580 {lab=vss}
N 290 580 290 700 {lab=vss}
N 480 0 480 170 {lab=vdd}
N 480 200 560 200 {lab=vss}
N 480 230 480 300 {lab=vbn}
N 480 300 640 300 {lab=vbn}
N 640 300 800 300 {lab=vbn}
N 480 550 480 500 {lab=vbp}
N 480 610 480 700 {lab=vss}
N 480 580 570 580 {lab=vss}
N 570 580 570 700 {lab=vss}
N 800 0 800 70 {lab=vdd}
N 800 100 710 100 {lab=vdd}
N 710 100 710 0 {lab=vdd}
N 1000 0 1000 70 {lab=vdd}
N 1000 100 1090 100 {lab=vdd}
N 1090 100 1090 0 {lab=vdd}
N 840 100 900 100 {lab=vbp}
N 900 100 960 100 {lab=vbp}
N 1000 130 1000 170 {lab=vbp}
N 1000 170 950 170 {lab=vbp}
N 950 170 900 170 {lab=vbp}
N 900 170 900 100 {lab=vbp}
N 1000 170 1000 410 {lab=vbp}
N 800 130 800 300 {lab=vbn}
N 800 300 800 370 {lab=vbn}
N 800 370 800 410 {lab=vbn}
N 800 370 900 370 {lab=vbn}
N 900 370 900 440 {lab=vbn}
N 840 440 900 440 {lab=vbn}
N 900 440 960 440 {lab=vbn}
N 800 470 800 700 {lab=vss}
N 800 440 710 440 {lab=vss}
N 710 440 710 700 {lab=vss}
N 1000 440 1090 440 {lab=vss}
N 1090 440 1090 580 {lab=vss}
N 1090 580 1090 700 {lab=vss}
N 1000 470 1000 510 {lab=nres}
N 1000 510 1000 550 {lab=nres}
N 1000 610 1000 700 {lab=vss}
N 1020 580 1090 580 {lab=vss}
N 1300 0 1300 70 {lab=vdd}
N 1300 100 1390 100 {lab=vdd}
N 1390 100 1390 0 {lab=vdd}
N 1300 130 1300 370 {lab=vcn}
N 1300 370 1300 410 {lab=vcn}
N 1300 370 1280 370 {lab=vcn}
N 1280 370 1230 370 {lab=vcn}
N 1230 370 1230 440 {lab=vcn}
N 1230 440 1260 440 {lab=vcn}
N 1300 440 1390 440 {lab=vss}
N 1390 440 1390 580 {lab=vss}
N 1390 580 1390 700 {lab=vss}
N 1300 470 1300 510 {lab=cnres}
N 1300 510 1300 550 {lab=cnres}
N 1300 610 1300 700 {lab=vss}
N 1320 580 1390 580 {lab=vss}
N 1650 0 1650 70 {lab=vdd}
N 1650 130 1650 180 {lab=cpres}
N 1650 180 1650 220 {lab=cpres}
N 1650 180 1710 180 {lab=cpres}
N 1710 180 1750 180 {lab=cpres}
N 1750 180 1750 250 {lab=cpres}
N 1750 250 1650 250 {lab=cpres}
N 1650 280 1650 320 {lab=vcp}
N 1650 320 1650 550 {lab=vcp}
N 1650 320 1630 320 {lab=vcp}
N 1630 320 1590 320 {lab=vcp}
N 1590 320 1590 250 {lab=vcp}
N 1590 250 1610 250 {lab=vcp}
N 1650 610 1650 700 {lab=vss}
N 1650 580 1740 580 {lab=vss}
N 1740 580 1740 700 {lab=vss}
N 2000 0 2000 70 {lab=vdd}
N 2000 130 2000 180 {lab=cprres}
N 2000 180 2000 220 {lab=cprres}
N 2000 180 2060 180 {lab=cprres}
N 2060 180 2100 180 {lab=cprres}
N 2100 180 2100 250 {lab=cprres}
N 2100 250 2000 250 {lab=cprres}
N 2000 280 2000 320 {lab=vcpr}
N 2000 320 2000 550 {lab=vcpr}
N 2000 320 1980 320 {lab=vcpr}
N 1980 320 1940 320 {lab=vcpr}
N 1940 320 1940 250 {lab=vcpr}
N 1940 250 1960 250 {lab=vcpr}
N 2000 610 2000 700 {lab=vss}
N 2000 580 2090 580 {lab=vss}
N 2090 580 2090 700 {lab=vss}
N 2350 0 2350 70 {lab=vdd}
N 2350 100 2440 100 {lab=vdd}
N 2440 100 2440 0 {lab=vdd}
N 2350 130 2350 170 {lab=nrtop}
N 2350 170 2350 370 {lab=nrtop}
N 2350 170 2335 170 {lab=nrtop}
N 2335 170 2270 170 {lab=nrtop}
N 2270 170 2270 100 {lab=nrtop}
N 2270 100 2310 100 {lab=nrtop}
N 2350 400 2440 400 {lab=vss}
N 2440 400 2440 580 {lab=vss}
N 2440 580 2440 700 {lab=vss}
N 2350 430 2350 490 {lab=vrefn}
N 2350 490 2350 550 {lab=vrefn}
N 2350 610 2350 700 {lab=vss}
N 2350 580 2440 580 {lab=vss}
N 2700 0 2700 70 {lab=vdd}
N 2700 100 2790 100 {lab=vdd}
N 2790 100 2790 0 {lab=vdd}
N 2700 130 2700 180 {lab=vrefp}
N 2700 180 2700 220 {lab=vrefp}
N 2700 180 2800 180 {lab=vrefp}
N 2800 180 2800 250 {lab=vrefp}
N 2800 250 2700 250 {lab=vrefp}
N 2800 180 3440 180 {lab=vrefp}
N 2700 280 2700 500 {lab=prbot}
N 2700 500 2700 550 {lab=prbot}
N 2700 500 2685 500 {lab=prbot}
N 2685 500 2620 500 {lab=prbot}
N 2620 500 2620 580 {lab=prbot}
N 2620 580 2660 580 {lab=prbot}
N 2700 610 2700 700 {lab=vss}
N 2700 580 2790 580 {lab=vss}
N 2790 580 2790 700 {lab=vss}
N 2900 640 2900 620 {lab=vbn}
N 2980 640 2980 620 {lab=vbp}
N 3060 640 3060 620 {lab=vcn}
N 3140 640 3140 620 {lab=vcp}
N 3220 640 3220 620 {lab=vrefn}
N 3300 640 3300 620 {lab=vrefp}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 700 0 1 {name=p2 lab=vss}
C {iopin.sym} 3440 500 0 0 {name=p3 lab=vbn}
C {iopin.sym} 3440 440 0 0 {name=p4 lab=vbp}
C {iopin.sym} 3440 380 0 0 {name=p5 lab=vcn}
C {iopin.sym} 3440 320 0 0 {name=p6 lab=vcp}
C {iopin.sym} 3440 260 0 0 {name=p7 lab=vrefn}
C {iopin.sym} 3440 180 0 0 {name=p8 lab=vrefp}
C {sky130_fd_pr/pfet_01v8.sym} 180 100 0 0 {name=msensep W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 580 0 0 {name=msense W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=mstart W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 580 0 0 {name=mkick W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 1 {name=mcorep1 W=62 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=mcorep2 W=62 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 440 0 1 {name=mcore W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 440 0 0 {name=mcorek W=40 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1000 580 2 0 {name=rcore W=0.69 L=6.3 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1280 100 0 0 {name=mcnsrc W=62 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=mcn W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1300 580 2 0 {name=rcn W=0.69 L=22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1650 100 2 1 {name=rcp W=0.69 L=25 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1630 250 0 0 {name=mcp W=10 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1630 580 0 0 {name=mcpsnk W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2000 100 2 1 {name=rcpr W=0.69 L=34 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1980 250 0 0 {name=mcpr W=10 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 580 0 0 {name=mcprsnk W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2330 100 0 0 {name=mrnload W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2330 400 0 0 {name=mrncas W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2330 580 0 0 {name=mrn W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2680 100 0 0 {name=mrp W=80 L=1 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2680 250 0 0 {name=mrpcas W=12 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2680 580 0 0 {name=mrpload W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 2900 670 0 0 {name=cwvbn value=30f m=1}
C {capa.sym} 2980 670 0 0 {name=cwvbp value=30f m=1}
C {capa.sym} 3060 670 0 0 {name=cwvcn value=10f m=1}
C {capa.sym} 3140 670 0 0 {name=cwvcp value=10f m=1}
C {capa.sym} 3220 670 0 0 {name=cwvrefn value=10f m=1}
C {capa.sym} 3300 670 0 0 {name=cwvrefp value=10f m=1}
C {lab_wire.sym} 300 200 0 0 {name=l2 lab=kick}
C {lab_pin.sym} 160 580 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} 560 200 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 480 500 0 0 {name=l5 lab=vbp}
C {lab_wire.sym} 640 300 0 0 {name=l6 lab=vbn}
C {lab_wire.sym} 950 170 0 0 {name=l7 lab=vbp}
C {lab_wire.sym} 1000 510 0 0 {name=l8 lab=nres}
C {lab_pin.sym} 1260 100 0 0 {name=l9 lab=vbp}
C {lab_wire.sym} 1280 370 0 0 {name=l10 lab=vcn}
C {lab_wire.sym} 1300 510 0 0 {name=l11 lab=cnres}
C {lab_pin.sym} 1630 100 0 0 {name=l12 lab=vss}
C {lab_wire.sym} 1710 180 0 0 {name=l13 lab=cpres}
C {lab_wire.sym} 1630 320 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 1610 580 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 1980 100 0 0 {name=l16 lab=vss}
C {lab_wire.sym} 2060 180 0 0 {name=l17 lab=cprres}
C {lab_wire.sym} 1980 320 0 0 {name=l18 lab=vcpr}
C {lab_pin.sym} 1960 580 0 0 {name=l19 lab=vbn}
C {lab_wire.sym} 2335 170 0 0 {name=l20 lab=nrtop}
C {lab_pin.sym} 2310 400 0 0 {name=l21 lab=vcn}
C {lab_wire.sym} 2350 490 0 0 {name=l22 lab=vrefn}
C {lab_pin.sym} 2310 580 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 2660 100 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 2660 250 0 0 {name=l25 lab=vcpr}
C {lab_wire.sym} 2685 500 0 0 {name=l26 lab=prbot}
C {lab_pin.sym} 2900 620 0 1 {name=l27 lab=vbn}
C {lab_pin.sym} 2980 620 0 1 {name=l28 lab=vbp}
C {lab_pin.sym} 3060 620 0 1 {name=l29 lab=vcn}
C {lab_pin.sym} 3140 620 0 1 {name=l30 lab=vcp}
C {lab_pin.sym} 3220 620 0 1 {name=l31 lab=vrefn}
C {lab_pin.sym} 3300 620 0 1 {name=l32 lab=vrefp}
