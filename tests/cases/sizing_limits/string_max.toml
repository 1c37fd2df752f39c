kind = "cells"

[[spec]]
name = "imvt_f__inv_1_edge_band_tt"
figure = "edges.imvt_f__inv_1_band_pct"
max = "ten"
