* imvt_f__inv_1 with its ports on a continuation line
.subckt imvt_f__inv_1 A VGND VNB
+ VPB VPWR Y
R1 Y VGND 1k
.ends imvt_f__inv_1
