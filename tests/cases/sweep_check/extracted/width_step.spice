* width_step, extracted by Magic
.subckt width_step G D S B
X0 D G S B sky130_fd_pr__pfet_01v8_hvt ad=0.1127 pd=1.38 as=0.1127 ps=1.38 w=0.425 l=0.15
Cw0 B D 6.412e-17
Cw1 D G 4.817e-17
.ends width_step
