.subckt boota_amp vdd vss inp inn outp outn vbn vbp cmfb_in foldp foldn sinkp sinkn gpcp gpcn gncp gncn
* input pair
xm1 foldn inp tail vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=10 ; gm/id near 18 at 100 uA, 150 um2 for flicker and offset
xm2 foldp inn tail vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=10 ; matched to xm1
* tail
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ; 200 uA at the 2 uA/um sink density
* pmos sources
xm4 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=430 l=1 nf=20 ; 260 uA, 1.3 times the tail, 7% over the bias ratio for its 0.2 V drain level
xm5 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=430 l=1 nf=20 ; matched to xm4
* pmos cascodes, source-tied wells
xm6 outp gpcp foldp foldp sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ; 160 uA at 2 uA/um, so its vdsat leaves room at 1.15 V out at ff hot, short l so its gate stays above 0.25 V at ss cold
xm7 outn gpcn foldn foldn sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ; matched to xm6
* nmos cascodes
xm8 outp gncp sinkp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ; 160 uA at 4 uA/um
xm9 outn gncn sinkn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ; matched to xm8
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
