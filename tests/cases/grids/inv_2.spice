* imvt_f__inv_2, a stand-in with its ports
.subckt imvt_f__inv_2 A VGND VNB VPB VPWR Y
.ends imvt_f__inv_2
