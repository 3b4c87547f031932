.subckt boota_booster_p vdd vss in ref out vbn vbp vcn vcp
* tail
xtail tailsink vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ; 24 uA from vbn at the 2 uA/um sink density
xtailcas tail vcn tailsink vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ; holds the tail's drain still at 4 uA/um, as the amp's nmos cascodes
* input pair
xin1 fold1 in tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ; nmos pair at L 0.5, low Vgs so its tail stays 0.3 V up with the input near vrefp
xin2 fold2 ref tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ; matched to xin1, gate at vrefp
* sources
xsrc1 fold1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=62 l=1 nf=4 ; 20 uA from vbp at the core's density
xsrc2 fold2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=62 l=1 nf=4 ; matched to xsrc1
* pmos cascodes
xcasp1 out vcp fold1 fold1 sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ; 8 uA folded, L 0.15 so it stays on with its source near vdd at ss cold
xcasp2 diode vcp fold2 fold2 sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ; matched to xcasp1
* mirror
xmir1 out diode vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.75 nf=1 ; nmos mirror output, lets the output fall to 0.25 V at ss cold
xmir2 diode diode vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.75 nf=1 ; diode of the mirror, matched to xmir1
* loop compensation
xcomp out vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 ; 0.59 pF, puts the loop's unity gain near 35 to 65 MHz, below the folding-node pole
* wiring
cwout out vss 10f ; estimated wire load
cwtail tail vss 5f ; estimated wire load
cwfold1 fold1 vss 5f ; estimated wire load
cwfold2 fold2 vss 5f ; estimated wire load
cwdiode diode vss 5f ; estimated wire load
.ends
