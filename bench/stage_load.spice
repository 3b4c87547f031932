* capacitors of the residue stage, unit cap_mim_m3_1 cells, so cs is two cf units at every cap corner

* next stage: 2 pF on one output
.subckt next_stage out
xc1 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends next_stage

* the stage's own feedback network as the open loop sees it: cf in series with cs
.subckt feedback_load out
xcf out fb sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs1 fb 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs2 fb 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rfb fb 0 1e12
.ends feedback_load

* closed loop: cs 2 pF from the bottom plate and cf 1 pF from the output, top plates on the summing node
.subckt stage_caps sum bottom out
xcs1 sum bottom sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs2 sum bottom sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcf sum out sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends stage_caps
