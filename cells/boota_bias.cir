.subckt boota_bias vdd vss vbn vbp vcn vcp vrefn vrefp
* constant-gm core
xmcore vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ; 20 uA at 2 uA/um, the density of every vbn sink
xmcorek vbp vbn nres vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ; four times xmcore, so gm is 1/R
xrcore nres vss vss sky130_fd_pr__res_high_po w=0.69 l=6.3 ; sets gm of xmcore, tracks the poly resistors nothing else uses
xmcorep1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=62 l=1 nf=4 ; 0.3 uA/um like the amp sources, so vbp gives them 260 uA
xmcorep2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=62 l=1 nf=4 ; matched to xmcorep1
* start-up
xmsense kick vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ; copy of the core sink, 8 uA once running, releases the kick at a quarter of that
xmsensep kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ; weak pull-up, 0.2 uA at ss cold to 2.5 uA at ff hot, holds the kick on while the core is off
xmstart vdd kick vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ; pushes vbn up while the core is off
xmkick vbp kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ; pulls vbp down at once, so the sources' 20 pF of gate does not wait on the core current
* vcn generator
xmcnsrc vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=62 l=1 nf=4 ; 20 uA copy of the core
xmcn vcn vcn cnres vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ; copy of the replica cascode at 4 uA/um, so vrefn is the drop on xrcn
xrcn cnres vss vss sky130_fd_pr__res_high_po w=0.69 l=22 ; 10.7 kOhm, sink vdsat plus 80 mV at tt, tracks vdsat through the constant-gm current
* vcp generator
xmcpsnk vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ; 20 uA copy of the core
xrcp vdd cpres vss sky130_fd_pr__res_high_po w=0.69 l=25 ; 12 kOhm, source vdsat plus 105 mV at tt, 50 mV at ss cold, tracks vdsat through the constant-gm current
xmcp vcp vcp cpres cpres sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ; copy of the replica cascode at 2 uA/um in its own well, so vrefp sits the drop on xrcp below vdd
* p replica level generator
xmcprsnk vcpr vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ; 20 uA copy of the core
xrcpr vdd cprres vss sky130_fd_pr__res_high_po w=0.69 l=30 ; 14.6 kOhm, source vdsat plus 100 mV at ff 1.62 V cold, tracks vdsat through the constant-gm current
xmcpr vcpr vcpr cprres cprres sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ; long l, so its vsg and the replica cascode's cancel at any vsd, and vrefp sits the drop on xrcpr below vdd
* n replica of the output stack
xmrn vrefn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ; sink at the amp's 2 uA/um and length
xmrncas nrtop vcn vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ; cascode at the amp's 4 uA/um and length
xmrnload nrtop nrtop vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ; diode top, passes the replica current
* p replica of the output stack
xmrp vrefp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ; source at the amp's 0.3 uA/um and length
xmrpcas prbot vcpr vrefp vrefp sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ; long l matched to xmcpr, so its vsg does not move with its vsd and vrefp follows vdd
xmrpload prbot prbot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ; diode bottom, passes the replica current
* wire loads
cwvbn vbn vss 30f ; estimated wire load, runs to every sink
cwvbp vbp vss 30f ; estimated wire load, runs to every source
cwvcn vcn vss 10f ; estimated wire load
cwvcp vcp vss 10f ; estimated wire load
cwvrefn vrefn vss 10f ; estimated wire load
cwvrefp vrefp vss 10f ; estimated wire load
.ends
