* p_n1, extracted by Magic
.subckt p_n1 G D S internal
X0 S G D internal sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends p_n1
