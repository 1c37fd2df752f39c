* The mixed stand-in holds its output at 30% of the supply, so its output never crosses half.
.subckt imvt_f__inv_1 A VGND VNB VPB VPWR Y
X1 A VGND VNB VPB VPWR Y switch_inverter up=12k down=8k input=2f low=100p high=20p
.ends imvt_f__inv_1
.subckt imvt_m__inv_1 A VGND VNB VPB VPWR Y
Cin A VGND 3f
Ehold Y VGND VPWR VGND 0.3
Rleak VPWR VGND 1G
.ends imvt_m__inv_1
.subckt imvt_s__inv_1 A VGND VNB VPB VPWR Y
X1 A VGND VNB VPB VPWR Y switch_inverter up=9k down=9k input=4f low=1p high=3p
.ends imvt_s__inv_1
.subckt imvt_f__nand3_1 A B C VGND VNB VPB VPWR Y
X1 A B C VGND VNB VPB VPWR Y switch_nand3 up=12k down=9k input=2f low=8p high=40p
.ends imvt_f__nand3_1
.subckt imvt_m__nand3_1 A B C VGND VNB VPB VPWR Y
X1 A B C VGND VNB VPB VPWR Y switch_nand3 up=10k down=11k input=2f low=2p high=20p
.ends imvt_m__nand3_1
.subckt imvt_s__nand3_1 A B C VGND VNB VPB VPWR Y
X1 A B C VGND VNB VPB VPWR Y switch_nand3 up=14k down=9k input=2f low=1p high=2p
.ends imvt_s__nand3_1
