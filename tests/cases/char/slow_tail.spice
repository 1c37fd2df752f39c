* imvt_f__inv_1 stand-in whose output is nine tenths a 0.5 ns and one tenth a 10 ns response to the inverse of A
.subckt imvt_f__inv_1 A VGND VNB VPB VPWR Y
E1 inverse VGND VPWR A 1
R1 inverse fast 1k
C1 fast VGND 0.5p
R2 inverse slow 100k
C2 slow VGND 0.1p
B1 Y VGND V=0.9*V(fast)+0.1*V(slow)
.ends imvt_f__inv_1
