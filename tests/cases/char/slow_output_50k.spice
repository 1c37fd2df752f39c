* imvt_f__inv_1 stand-in whose output follows the inverse of A through 50k into the load
.subckt imvt_f__inv_1 A VGND VNB VPB VPWR Y
E1 inverse VGND VPWR A 1
R1 inverse Y 50k
.ends imvt_f__inv_1
