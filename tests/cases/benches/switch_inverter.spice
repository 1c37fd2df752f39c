* An ideal switch inverter pulls its output through up or down ohms as soon as A crosses half of
* VPWR, so a delay is R times the load times ln 2. VPWR supplies only the leakage, low with A low
* and high with A high.
.subckt switch_inverter A VGND VNB VPB VPWR Y up=10k down=10k input=2f low=10p high=10p
Cin A VGND {input}
Bout Y VGND I = v(A,VGND) > v(VPWR,VGND) / 2 ? v(Y,VGND) / {down} : (v(Y,VGND) - v(VPWR,VGND)) / {up}
Bleak VPWR VGND I = v(A,VGND) > v(VPWR,VGND) / 2 ? {high} : {low}
.ends switch_inverter

* The same switch with the output following A
.subckt switch_buffer A VGND VNB VPB VPWR Y up=10k down=10k input=2f
Cin A VGND {input}
Bout Y VGND I = v(A,VGND) > v(VPWR,VGND) / 2 ? (v(Y,VGND) - v(VPWR,VGND)) / {up} : v(Y,VGND) / {down}
.ends switch_buffer

* A three-input NAND of the same kind: the output falls through down ohms only while A, B and C
* all lie above half of VPWR, and VPWR supplies high in that vector and low in the other seven.
.subckt switch_nand3 A B C VGND VNB VPB VPWR Y up=10k down=10k input=2f low=10p high=10p
CinA A VGND {input}
CinB B VGND {input}
CinC C VGND {input}
Bout Y VGND I = (v(A,VGND) > v(VPWR,VGND) / 2) * (v(B,VGND) > v(VPWR,VGND) / 2) * (v(C,VGND) > v(VPWR,VGND) / 2) > 0.5 ? v(Y,VGND) / {down} : (v(Y,VGND) - v(VPWR,VGND)) / {up}
Bleak VPWR VGND I = (v(A,VGND) > v(VPWR,VGND) / 2) * (v(B,VGND) > v(VPWR,VGND) / 2) * (v(C,VGND) > v(VPWR,VGND) / 2) > 0.5 ? {high} : {low}
.ends switch_nand3
