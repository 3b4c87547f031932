* transmission gate of the testbench stage, junction areas as the kit's symbols give them
.subckt stage_tg a b on on_b vdd vss wn=10 wp=20
xn a on b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a on_b b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends stage_tg
