.subckt boota_booster_p vdd vss in ref out vbn vbp vcn vcp
* tail
xtail tailsink vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ; tail
xtailcas tail vcn tailsink vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ; tailcas
* input pair
xin1 fold1 in tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ; pair
xin2 fold2 ref tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ; pair
* sources
xsrc1 fold1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=1 nf=2 ; src
xsrc2 fold2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=1 nf=2 ; src
* pmos cascodes
xcasp1 out vcp fold1 fold1 sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ; casp
xcasp2 diode vcp fold2 fold2 sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ; casp
* mirror
xmir1 out diode vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.75 nf=1 ; mir
xmir2 diode diode vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.75 nf=1 ; mir
* loop compensation
xcomp out vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 ; cap
* wiring
cwout out vss 10f ; estimated wire load
cwtail tail vss 5f ; estimated wire load
cwfold1 fold1 vss 5f ; estimated wire load
cwfold2 fold2 vss 5f ; estimated wire load
cwdiode diode vss 5f ; estimated wire load
.ends
