[library]
cells = [
    "imvt_f__inv_1",
