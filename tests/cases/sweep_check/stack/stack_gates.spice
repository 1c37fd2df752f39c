* stack_gates, extracted by Magic
.subckt stack_gates G1 G2 G3 G4 D S B
X0 D G1 a_125_47# B sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X1 a_125_47# G3 a_197_47# B sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X2 a_269_47# G2 a_197_47# B sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X3 a_269_47# G4 S B sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0735 ps=0.77 w=0.42 l=0.15
Cw0 B D 6.338e-17
.ends stack_gates
