* gate_port, extracted by Magic
.subckt gate_port G D S B
X0 S D D B sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 B D 6.338e-17
Cw1 B G 2.113e-17
.ends gate_port
