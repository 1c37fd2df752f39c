* guard_stray, extracted by Magic
.subckt guard_stray VNB
X0 a_n73_n28# a_n15_n60# a_43_n28# VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 VNB a_n15_n60# 3.37e-17
Cw1 VNB untied_substrate 4.0215e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends guard_stray
