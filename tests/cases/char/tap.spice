* imvt__tap_1, a stand-in without devices
.subckt imvt__tap_1 VGND VPWR
.ends imvt__tap_1
