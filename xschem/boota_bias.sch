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
T {margin core} 1280 -60 0 0 0.3 0.3 {}
T {copy of the core on a p-diffusion
resistor: its current rises 1.2 times
from -40 C to 125 C, the core's 1.44
times, and it feeds the replica levels} 1290 140 0 1 0.2 0.2 {}
T {p diffusion, 3.9 kOhm: a larger
temperature coefficient than the
poly, about the same process spread;
matches the core current at 27 C} 1485 625 0 1 0.2 0.2 {}
T {1.3 uA from the core, so the
margin core cannot rest at zero} 1760 225 0 0 0.2 0.2 {}
T {19.3 uA} 1310 200 0 0 0.2 0.2 {layer=21}
T {70 mV} 1510 500 0 0 0.2 0.2 {layer=21}
T {vcn generator} 2030 -60 0 0 0.3 0.3 {}
T {vcp generator} 2380 -60 0 0 0.3 0.3 {}
T {vcpr generator (p replica level)} 2730 -60 0 0 0.3 0.3 {}
T {n replica} 3090 -60 0 0 0.3 0.3 {}
T {p replica} 3440 -60 0 0 0.3 0.3 {}
T {estimated wire loads} 3690 560 0 0 0.25 0.25 {}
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
T {10 uA from the core and 10 uA
from the margin core} 2110 140 0 0 0.2 0.2 {}
T {replica cascode copy at 4 uA/um,
so vrefn is the drop on xrcn} 2110 345 0 0 0.2 0.2 {}
T {11.2 kOhm: sink vdsat
plus 70 mV cold at 1.62 V;
half its current comes from
the margin core, so the drop
grows less than vdsat hot} 2085 620 0 1 0.2 0.2 {}
T {12 kOhm: source vdsat plus
105 mV at tt and 50 mV at
ss cold, tracks vdsat through
the constant-gm current} 2565 45 0 0 0.2 0.2 {}
T {replica cascode copy at 2 uA/um
in its own well, so vrefp sits the
drop on xrcp below vdd} 2560 225 0 0 0.2 0.2 {}
T {20 uA copy of the core} 2460 505 0 0 0.2 0.2 {}
T {16.0 kOhm: source vdsat
plus 150 mV cold at 1.62 V,
for mismatch; on the margin
core's current that is 180 mV
to 190 mV hot, not 230 mV} 2915 45 0 0 0.2 0.2 {}
T {long l, so its vsg and the replica
cascode's cancel at any vsd; vrefp
sits the drop on xrcpr below vdd;
1 uA/um leaves xmcprsnk its room} 2910 225 0 0 0.2 0.2 {}
T {20 uA from the margin core} 2810 505 0 0 0.2 0.2 {}
T {diode top, passes the
replica current} 3160 140 0 0 0.2 0.2 {}
T {cascode at the amp's
4 uA/um and length} 3250 385 0 0 0.2 0.2 {}
T {sink at the amp's
2 uA/um and length} 3250 565 0 0 0.2 0.2 {}
T {source at the amp's
0.3 uA/um and length} 3600 85 0 0 0.2 0.2 {}
T {long l matched to xmcpr, its vsg
does not move with its vsd, so
vrefp follows vdd} 3610 235 0 0 0.2 0.2 {}
T {diode bottom, passes
the replica current} 3510 490 0 0 0.2 0.2 {}
T {1.8 V} 8 -16 0 0 0.2 0.2 {layer=21}
T {5 mV} 305 185 0 0 0.2 0.2 {layer=21}
T {0.70 V} 650 285 0 0 0.2 0.2 {layer=21}
T {19.3 uA} 810 200 0 0 0.2 0.2 {layer=21}
T {0.72 V} 955 145 0 0 0.2 0.2 {layer=21}
T {19.3 uA} 1010 250 0 0 0.2 0.2 {layer=21}
T {67 mV} 1010 500 0 0 0.2 0.2 {layer=21}
T {18.4 uA} 2110 250 0 0 0.2 0.2 {layer=21}
T {0.98 V} 2110 290 0 0 0.2 0.2 {layer=21}
T {0.21 V} 2110 500 0 0 0.2 0.2 {layer=21}
T {1.56 V} 2560 183 0 0 0.2 0.2 {layer=21}
T {0.79 V} 2460 330 0 0 0.2 0.2 {layer=21}
T {19.4 uA} 2460 400 0 0 0.2 0.2 {layer=21}
T {1.50 V} 2910 183 0 0 0.2 0.2 {layer=21}
T {0.44 V} 2810 330 0 0 0.2 0.2 {layer=21}
T {18.8 uA} 2810 400 0 0 0.2 0.2 {layer=21}
T {0.59 V} 3160 185 0 0 0.2 0.2 {layer=21}
T {18.0 uA} 3160 300 0 0 0.2 0.2 {layer=21}
T {0.21 V} 3160 480 0 0 0.2 0.2 {layer=21}
T {24.6 uA} 3510 350 0 0 0.2 0.2 {layer=21}
T {0.77 V} 3510 450 0 0 0.2 0.2 {layer=21}
T {1.51 V} 4225 165 0 1 0.2 0.2 {layer=21}
T {0.21 V} 4225 248 0 1 0.2 0.2 {layer=21}
T {0.79 V} 4225 308 0 1 0.2 0.2 {layer=21}
T {0.98 V} 4225 368 0 1 0.2 0.2 {layer=21}
T {0.72 V} 4225 428 0 1 0.2 0.2 {layer=21}
T {0.70 V} 4225 488 0 1 0.2 0.2 {layer=21}
N 0 0 200 0 {lab=vdd}
N 200 0 290 0 {lab=vdd}
N 290 0 480 0 {lab=vdd}
N 480 0 710 0 {lab=vdd}
N 710 0 800 0 {lab=vdd}
N 800 0 1000 0 {lab=vdd}
N 1000 0 1090 0 {lab=vdd}
N 1090 0 1210 0 {lab=vdd}
N 1210 0 1300 0 {lab=vdd}
N 1300 0 1500 0 {lab=vdd}
N 1500 0 1590 0 {lab=vdd}
N 1590 0 1740 0 {lab=vdd}
N 1740 0 1830 0 {lab=vdd}
N 1830 0 2100 0 {lab=vdd}
N 2100 0 2190 0 {lab=vdd}
N 2190 0 2230 0 {lab=vdd}
N 2230 0 2260 0 {lab=vdd}
N 2260 0 2450 0 {lab=vdd}
N 2450 0 2800 0 {lab=vdd}
N 2800 0 3150 0 {lab=vdd}
N 3150 0 3240 0 {lab=vdd}
N 3240 0 3500 0 {lab=vdd}
N 3500 0 3590 0 {lab=vdd}
N 0 700 80 700 {lab=vss}
N 80 700 200 700 {lab=vss}
N 200 700 290 700 {lab=vss}
N 290 700 480 700 {lab=vss}
N 480 700 570 700 {lab=vss}
N 570 700 710 700 {lab=vss}
N 710 700 800 700 {lab=vss}
N 800 700 1000 700 {lab=vss}
N 1000 700 1090 700 {lab=vss}
N 1090 700 1210 700 {lab=vss}
N 1210 700 1300 700 {lab=vss}
N 1300 700 1500 700 {lab=vss}
N 1500 700 1590 700 {lab=vss}
N 1590 700 2100 700 {lab=vss}
N 2100 700 2190 700 {lab=vss}
N 2190 700 2450 700 {lab=vss}
N 2450 700 2540 700 {lab=vss}
N 2540 700 2800 700 {lab=vss}
N 2800 700 2890 700 {lab=vss}
N 2890 700 3150 700 {lab=vss}
N 3150 700 3240 700 {lab=vss}
N 3240 700 3500 700 {lab=vss}
N 3500 700 3590 700 {lab=vss}
N 3590 700 3700 700 {lab=vss}
N 3700 700 3780 700 {lab=vss}
N 3780 700 3860 700 {lab=vss}
N 3860 700 3940 700 {lab=vss}
N 3940 700 4020 700 {lab=vss}
N 4020 700 4100 700 {lab=vss}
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
N 2100 0 2100 70 {lab=vdd}
N 2100 100 2190 100 {lab=vdd}
N 2190 100 2190 0 {lab=vdd}
N 2100 370 2100 410 {lab=vcn}
N 2100 370 2080 370 {lab=vcn}
N 2080 370 2030 370 {lab=vcn}
N 2030 370 2030 440 {lab=vcn}
N 2030 440 2060 440 {lab=vcn}
N 2100 440 2190 440 {lab=vss}
N 2190 440 2190 580 {lab=vss}
N 2190 580 2190 700 {lab=vss}
N 2100 470 2100 510 {lab=cnres}
N 2100 510 2100 550 {lab=cnres}
N 2100 610 2100 700 {lab=vss}
N 2120 580 2190 580 {lab=vss}
N 2450 0 2450 70 {lab=vdd}
N 2450 130 2450 180 {lab=cpres}
N 2450 180 2450 220 {lab=cpres}
N 2450 180 2510 180 {lab=cpres}
N 2510 180 2550 180 {lab=cpres}
N 2550 180 2550 250 {lab=cpres}
N 2550 250 2450 250 {lab=cpres}
N 2450 280 2450 320 {lab=vcp}
N 2450 320 2450 550 {lab=vcp}
N 2450 320 2430 320 {lab=vcp}
N 2430 320 2390 320 {lab=vcp}
N 2390 320 2390 250 {lab=vcp}
N 2390 250 2410 250 {lab=vcp}
N 2450 610 2450 700 {lab=vss}
N 2450 580 2540 580 {lab=vss}
N 2540 580 2540 700 {lab=vss}
N 2800 0 2800 70 {lab=vdd}
N 2800 130 2800 180 {lab=cprres}
N 2800 180 2800 220 {lab=cprres}
N 2800 180 2860 180 {lab=cprres}
N 2860 180 2900 180 {lab=cprres}
N 2900 180 2900 250 {lab=cprres}
N 2900 250 2800 250 {lab=cprres}
N 2800 280 2800 320 {lab=vcpr}
N 2800 320 2800 550 {lab=vcpr}
N 2800 320 2780 320 {lab=vcpr}
N 2780 320 2740 320 {lab=vcpr}
N 2740 320 2740 250 {lab=vcpr}
N 2740 250 2760 250 {lab=vcpr}
N 2800 610 2800 700 {lab=vss}
N 2800 580 2890 580 {lab=vss}
N 2890 580 2890 700 {lab=vss}
N 3150 0 3150 70 {lab=vdd}
N 3150 100 3240 100 {lab=vdd}
N 3240 100 3240 0 {lab=vdd}
N 3150 130 3150 170 {lab=nrtop}
N 3150 170 3150 370 {lab=nrtop}
N 3150 170 3135 170 {lab=nrtop}
N 3135 170 3070 170 {lab=nrtop}
N 3070 170 3070 100 {lab=nrtop}
N 3070 100 3110 100 {lab=nrtop}
N 3150 400 3240 400 {lab=vss}
N 3240 400 3240 580 {lab=vss}
N 3240 580 3240 700 {lab=vss}
N 3150 430 3150 490 {lab=vrefn}
N 3150 490 3150 550 {lab=vrefn}
N 3150 610 3150 700 {lab=vss}
N 3150 580 3240 580 {lab=vss}
N 3500 0 3500 70 {lab=vdd}
N 3500 100 3590 100 {lab=vdd}
N 3590 100 3590 0 {lab=vdd}
N 3500 130 3500 180 {lab=vrefp}
N 3500 180 3500 220 {lab=vrefp}
N 3500 180 3600 180 {lab=vrefp}
N 3600 180 3600 250 {lab=vrefp}
N 3600 250 3500 250 {lab=vrefp}
N 3600 180 4240 180 {lab=vrefp}
N 3500 280 3500 500 {lab=prbot}
N 3500 500 3500 550 {lab=prbot}
N 3500 500 3485 500 {lab=prbot}
N 3485 500 3420 500 {lab=prbot}
N 3420 500 3420 580 {lab=prbot}
N 3420 580 3460 580 {lab=prbot}
N 3500 610 3500 700 {lab=vss}
N 3500 580 3590 580 {lab=vss}
N 3590 580 3590 700 {lab=vss}
N 3700 640 3700 620 {lab=vbn}
N 3780 640 3780 620 {lab=vbp}
N 3860 640 3860 620 {lab=vcn}
N 3940 640 3940 620 {lab=vcp}
N 4020 640 4020 620 {lab=vrefn}
N 4100 640 4100 620 {lab=vrefp}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 700 0 1 {name=p2 lab=vss}
C {iopin.sym} 4240 500 0 0 {name=p3 lab=vbn}
C {iopin.sym} 4240 440 0 0 {name=p4 lab=vbp}
C {iopin.sym} 4240 380 0 0 {name=p5 lab=vcn}
C {iopin.sym} 4240 320 0 0 {name=p6 lab=vcp}
C {iopin.sym} 4240 260 0 0 {name=p7 lab=vrefn}
C {iopin.sym} 4240 180 0 0 {name=p8 lab=vrefp}
C {sky130_fd_pr/pfet_01v8.sym} 180 100 0 0 {name=msensep W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 580 0 0 {name=msense W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=mstart W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 580 0 0 {name=mkick W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 1 {name=mcorep1 W=62 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=mcorep2 W=62 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 440 0 1 {name=mcore W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 440 0 0 {name=mcorek W=40 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1000 580 2 0 {name=rcore W=0.69 L=6.3 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2080 100 0 0 {name=mcnsrc W=31 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 440 0 0 {name=mcn W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2100 580 2 0 {name=rcn W=0.69 L=23 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2450 100 2 1 {name=rcp W=0.69 L=25 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2430 250 0 0 {name=mcp W=10 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2430 580 0 0 {name=mcpsnk W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2800 100 2 1 {name=rcpr W=0.69 L=33 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2780 250 0 0 {name=mcpr W=20 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 580 0 0 {name=mcprsnk W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3130 100 0 0 {name=mrnload W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3130 400 0 0 {name=mrncas W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3130 580 0 0 {name=mrn W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3480 100 0 0 {name=mrp W=80 L=1 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3480 250 0 0 {name=mrpcas W=24 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3480 580 0 0 {name=mrpload W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 3700 670 0 0 {name=cwvbn value=30f m=1}
C {capa.sym} 3780 670 0 0 {name=cwvbp value=30f m=1}
C {capa.sym} 3860 670 0 0 {name=cwvcn value=10f m=1}
C {capa.sym} 3940 670 0 0 {name=cwvcp value=10f m=1}
C {capa.sym} 4020 670 0 0 {name=cwvrefn value=10f m=1}
C {capa.sym} 4100 670 0 0 {name=cwvrefp value=10f m=1}
C {lab_wire.sym} 300 200 0 0 {name=l2 lab=kick}
C {lab_pin.sym} 160 580 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} 560 200 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 480 500 0 0 {name=l5 lab=vbp}
C {lab_wire.sym} 640 300 0 0 {name=l6 lab=vbn}
C {lab_wire.sym} 950 170 0 0 {name=l7 lab=vbp}
C {lab_wire.sym} 1000 510 0 0 {name=l8 lab=nres}
C {lab_pin.sym} 2060 100 0 0 {name=l9 lab=vbp}
C {lab_wire.sym} 2080 370 0 0 {name=l10 lab=vcn}
C {lab_wire.sym} 2100 510 0 0 {name=l11 lab=cnres}
C {lab_pin.sym} 2430 100 0 0 {name=l12 lab=vss}
C {lab_wire.sym} 2510 180 0 0 {name=l13 lab=cpres}
C {lab_wire.sym} 2430 320 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 2410 580 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 2780 100 0 0 {name=l16 lab=vss}
C {lab_wire.sym} 2860 180 0 0 {name=l17 lab=cprres}
C {lab_wire.sym} 2780 320 0 0 {name=l18 lab=vcpr}
C {lab_pin.sym} 2760 580 0 0 {name=l19 lab=vbnm}
C {lab_wire.sym} 3135 170 0 0 {name=l20 lab=nrtop}
C {lab_pin.sym} 3110 400 0 0 {name=l21 lab=vcn}
C {lab_wire.sym} 3150 490 0 0 {name=l22 lab=vrefn}
C {lab_pin.sym} 3110 580 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 3460 100 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 3460 250 0 0 {name=l25 lab=vcpr}
C {lab_wire.sym} 3485 500 0 0 {name=l26 lab=prbot}
C {lab_pin.sym} 3700 620 0 1 {name=l27 lab=vbn}
C {lab_pin.sym} 3780 620 0 1 {name=l28 lab=vbp}
C {lab_pin.sym} 3860 620 0 1 {name=l29 lab=vcn}
C {lab_pin.sym} 3940 620 0 1 {name=l30 lab=vcp}
C {lab_pin.sym} 4020 620 0 1 {name=l31 lab=vrefn}
C {lab_pin.sym} 4100 620 0 1 {name=l32 lab=vrefp}
N 1300 0 1300 70 {lab=vdd}
N 1300 100 1210 100 {lab=vdd}
N 1210 100 1210 0 {lab=vdd}
N 1500 0 1500 70 {lab=vdd}
N 1500 100 1590 100 {lab=vdd}
N 1590 100 1590 0 {lab=vdd}
N 1340 100 1400 100 {lab=vbpm}
N 1400 100 1460 100 {lab=vbpm}
N 1500 130 1500 170 {lab=vbpm}
N 1500 170 1450 170 {lab=vbpm}
N 1450 170 1400 170 {lab=vbpm}
N 1400 170 1400 100 {lab=vbpm}
N 1500 170 1500 410 {lab=vbpm}
N 1300 130 1300 300 {lab=vbnm}
N 1300 300 1300 370 {lab=vbnm}
N 1300 370 1300 410 {lab=vbnm}
N 1300 370 1400 370 {lab=vbnm}
N 1400 370 1400 440 {lab=vbnm}
N 1340 440 1400 440 {lab=vbnm}
N 1400 440 1460 440 {lab=vbnm}
N 1300 470 1300 700 {lab=vss}
N 1300 440 1210 440 {lab=vss}
N 1210 440 1210 700 {lab=vss}
N 1500 440 1590 440 {lab=vss}
N 1590 440 1590 700 {lab=vss}
N 1500 470 1500 510 {lab=mres}
N 1500 510 1500 550 {lab=mres}
N 1500 610 1500 700 {lab=vss}
N 1520 580 1550 580 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 100 0 1 {name=mmp1 W=62 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 100 0 0 {name=mmp2 W=62 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 440 0 1 {name=mmn W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 440 0 0 {name=mmnk W=40 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_pd.sym} 1500 580 2 0 {name=rm W=1 L=20 model=res_generic_pd spiceprefix=X mult=1}
C {lab_wire.sym} 1450 170 0 0 {name=l107 lab=vbpm}
C {lab_wire.sym} 1500 510 0 0 {name=l108 lab=mres}
C {sky130_fd_pr/pfet_01v8.sym} 1720 100 0 0 {name=mseed W=3 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1740 0 1740 70 {lab=vdd}
N 1740 100 1830 100 {lab=vdd}
N 1830 100 1830 0 {lab=vdd}
N 1740 130 1740 200 {lab=vbnm}
C {lab_pin.sym} 1740 200 0 0 {name=l120 lab=vbnm}
C {lab_pin.sym} 1700 100 0 0 {name=l121 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 2280 100 0 1 {name=mcnsrcm W=31 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
N 2260 0 2260 70 {lab=vdd}
N 2260 100 2230 100 {lab=vdd}
N 2230 100 2230 0 {lab=vdd}
N 2260 130 2260 160 {lab=vcn}
N 2260 160 2100 160 {lab=vcn}
C {lab_pin.sym} 2300 100 0 1 {name=l122 lab=vbpm}
C {lab_wire.sym} 1300 300 0 0 {name=l123 lab=vbnm}
C {lab_pin.sym} 1550 580 0 1 {name=l124 lab=vdd}
N 2100 130 2100 160 {lab=vcn}
N 2100 160 2100 370 {lab=vcn}
