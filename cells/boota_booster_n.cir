.subckt boota_booster_n vdd vss in ref out vbn vbp vcn vcp
* tail
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ; tail
* input pair
xin1 fold1 in tail tail sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ; pair
xin2 fold2 ref tail tail sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ; pair
* sinks
xsink1 fold1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ; sink
xsink2 fold2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ; sink
* nmos cascodes
xcasn1 out vcn fold1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ; casn
xcasn2 diode vcn fold2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ; casn
* cascoded mirror
xcasp1 out vcp top1 top1 sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ; casp
xcasp2 diode vcp top2 top2 sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ; casp
xmir1 top1 diode vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2 ; mir
xmir2 top2 diode vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=2 ; mir
* loop compensation
xcomp out vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; cap
* wiring
cwout out vss 10f ; estimated wire load
cwtail tail vss 5f ; estimated wire load
cwfold1 fold1 vss 5f ; estimated wire load
cwfold2 fold2 vss 5f ; estimated wire load
cwdiode diode vss 5f ; estimated wire load
.ends
