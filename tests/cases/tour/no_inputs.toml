[library]
cells = ["imvt__tap_1"]
