[library]
cells = ["nokit_inv_1"]
