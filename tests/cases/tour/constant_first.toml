# A cell without inputs ahead of the chain: its outputs must go to ports, not into the chain.
[library]
cells = [
    "imvt__conb_1",   # outputs HI and LO
    "imvt_f__inv_1",
]
