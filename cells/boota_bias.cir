.subckt boota_bias vdd vss vbn vbp vcn vcp vrefn vrefp
* constant-gm core
xmcore vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ; 20 uA at 2 uA/um, the density of every vbn sink
xmcorek vbp vbn nres vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ; four times xmcore, so gm is 1/R
xrcore nres vss vss sky130_fd_pr__res_high_po w=0.69 l=6.3 ; sets gm of xmcore, tracks the poly resistors nothing else uses
xmcorep1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=1 nf=2 ; 0.65 uA/um like the amp sources, so vbp gives them 260 uA
xmcorep2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=1 nf=2 ; matched to xmcorep1
* start-up
xmsense sense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ; strong pull-up, sense stays at vdd once vbp is a running level
xmsensen sense vbp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ; weak, so the threshold sits above vbp at ff 1.98 V hot
xmstart vbn sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ; kicks vbn up while the core is off, off below 1 pA once running
* vcn generator
xmcnsrc vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=1 nf=2 ; 20 uA copy of the core
xmcn vcn vcn cnres vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ; copy of the replica cascode at 4 uA/um, so vrefn is the drop on xrcn
xrcn cnres vss vss sky130_fd_pr__res_high_po w=0.69 l=19.5 ; 9.5 kOhm, sink vdsat plus 70 mV at tt, tracks vdsat through the constant-gm current
* vcp generator
xmcpsnk vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ; 20 uA copy of the core
xrcp vdd cpres vss sky130_fd_pr__res_high_po w=0.69 l=25 ; 12 kOhm, source vdsat plus 105 mV at tt, 50 mV at ss cold, tracks vdsat through the constant-gm current
xmcp vcp vcp cpres cpres sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ; copy of the replica cascode at 2 uA/um in its own well, so vrefp sits the drop on xrcp below vdd
* n replica of the output stack
xmrn vrefn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ; sink at the amp's 2 uA/um and length
xmrncas nrtop vcn vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ; cascode at the amp's 4 uA/um and length
xmrnload nrtop nrtop vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ; diode top, passes the replica current
* p replica of the output stack
xmrp vrefp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ; source at the amp's 0.65 uA/um and length
xmrpcas prbot vcp vrefp vrefp sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ; cascode at the amp's 2 uA/um, source-tied well like the amp
xmrpload prbot prbot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ; diode bottom, passes the replica current
* wire loads
cwvbn vbn vss 30f ; estimated wire load, runs to every sink
cwvbp vbp vss 30f ; estimated wire load, runs to every source
cwvcn vcn vss 10f ; estimated wire load
cwvcp vcp vss 10f ; estimated wire load
cwvrefn vrefn vss 10f ; estimated wire load
cwvrefp vrefp vss 10f ; estimated wire load
.ends
