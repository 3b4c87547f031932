* reduced cell set with the pins in a shuffled order
.subckt sky130_fd_sc_hd__dfrtp_1 VPWR D VGND CLK Q VNB RESET_B VPB
M1 Q D VGND VNB nmos w=1 l=1
.ends

.SUBCKT sky130_fd_sc_hd__buf_4 X VGND A
+ VPB VNB VPWR
M1 X A VGND VNB nmos w=1 l=1
.ENDS
