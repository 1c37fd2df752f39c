* series, extracted by Magic
.subckt series A1 A2 D S B
X0 a_n38_n47# A2 S B sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 D A1 a_n38_n47# B sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
Cw0 A1 A2 2.431e-17
Cw1 A1 a_n38_n47# 3.12e-17
Cw2 A2 a_n38_n47# 3.12e-17
Cw3 B untied_substrate 3.0544e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends series
