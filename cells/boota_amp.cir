.subckt boota_amp vdd vss inp inn outp outn vbn vbp cmfb_in foldp foldn sinkp sinkn gpcp gpcn gncp gncn
* input pair
xm1 foldn inp tail vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=10 ; gm/id near 18 at 100 uA, 150 um2 for flicker and offset
xm2 foldp inn tail vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=10 ; matched to xm1
* tail
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ; 200 uA at the 2 uA/um sink density
* pmos sources
xm4 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=860 l=1 nf=40 ; 260 uA, 1.3 times the tail, at vbp's 0.3 uA/um so its vdsat leaves the cascode room at 1.2 V out hot
xm5 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=860 l=1 nf=40 ; matched to xm4
* pmos cascodes, source-tied wells
xm6 outp gpcp foldp foldp sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ; 160 uA at 0.7 uA/um, so its vdsat leaves room at 1.2 V out at ff hot, short l so its gate stays above 0.25 V at ss cold
xm7 outn gpcn foldn foldn sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ; matched to xm6
* nmos cascodes
xm8 outp gncp sinkp vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ; 160 uA at 2 uA/um, room at 0.41 V out hot
xm9 outn gncn sinkn vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ; matched to xm8
* nmos sinks
xm10 sinkp vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ; fixed 120 uA share
xm11 sinkn vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ; matched to xm10
xm12 sinkp cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ; quarter of the sink steered by the cmfb
xm13 sinkn cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ; matched to xm12
* wire loads
cwfoldp foldp vss 20f ; estimated wire load, pair and source drains
cwfoldn foldn vss 20f ; estimated wire load, pair and source drains
cwoutp outp vss 15f ; estimated wire load
cwoutn outn vss 15f ; estimated wire load
cwsinkp sinkp vss 10f ; estimated wire load
cwsinkn sinkn vss 10f ; estimated wire load
cwtail tail vss 10f ; estimated wire load
.ends
