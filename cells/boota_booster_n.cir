.subckt boota_booster_n vdd vss in ref out vbn vbp vcn vcp
* tail
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=4 ; 20 uA from vbp at the core's density
* input pair
xin1 fold1 in tail tail sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ; pmos pair at L 0.15, low Vsg so its tail stays 0.4 V above vrefn near 0.2 V
xin2 fold2 ref tail tail sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ; matched to xin1, gate at vrefn
* sinks
xsink1 fold1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ; 20 uA from vbn at the 2 uA/um sink density
xsink2 fold2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ; matched to xsink1
* nmos cascodes
xcasn1 out vcn fold1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ; 10 uA folded at 4 uA/um, as the amp's nmos cascodes
xcasn2 diode vcn fold2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ; matched to xcasn1
* cascoded mirror
xcasp1 out vcp top1 top1 sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 ; cascode of the pmos mirror at 0.3 uA/um, low vsg leaves the mirror its room
xcasp2 diode vcp top2 top2 sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 ; matched to xcasp1
xmir1 top1 diode vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2 ; pmos mirror output, L 0.35 keeps its pole above the loop's unity gain
xmir2 top2 diode vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2 ; diode of the mirror, matched to xmir1
* loop compensation
xcomp out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, puts the loop's unity gain near 45 to 75 MHz, above 1.2 times the closed-loop bandwidth and below the folding-node pole
* wiring
cwout out vss 10f ; estimated wire load
cwtail tail vss 5f ; estimated wire load
cwfold1 fold1 vss 5f ; estimated wire load
cwfold2 fold2 vss 5f ; estimated wire load
cwdiode diode vss 5f ; estimated wire load
.ends
