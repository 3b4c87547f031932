* transmission gate of the testbench stage, junction areas as the kit's symbols give them
.subckt stage_tg a b on on_b vdd vss wn=10 wp=20
xn a on b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a on_b b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends stage_tg

* input sampling: at ss, 1.62 V, -40 C only the pfet conducts at the lowest input (1.025 V), so it is wide
.subckt sample_tg a b on on_b vdd vss
x1 a b on on_b vdd vss stage_tg wn=40 wp=80
.ends sample_tg

* summing-node reset to the input cm
.subckt sum_tg a b on on_b vdd vss
x1 a b on on_b vdd vss stage_tg wn=10 wp=40
.ends sum_tg

* output short
.subckt out_tg a b on on_b vdd vss
x1 a b on on_b vdd vss stage_tg wn=40 wp=40
.ends out_tg

* bottom-plate join in ph2
.subckt join_tg a b on on_b vdd vss
x1 a b on on_b vdd vss stage_tg wn=10 wp=20
.ends join_tg

* bottom-plate sampling: a kit delay cell opens the sampling gates after the summing-node reset, so the
* charge that they release does not depend on the input
.subckt late_phase phase late vdd vss
xdelay phase vss vss vdd vdd delayed sky130_fd_sc_hd__dlygate4sd3_1
xdrive delayed vss vss vdd vdd late sky130_fd_sc_hd__buf_2
.ends late_phase
