kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6
temp = 100

[[spec]]
name = "imvt_f__inv_1_edge_band_tt"
figure = "edges.imvt_f__inv_1_band_pct"
max = 10
unit = "%"
corners = ["tt"]
reason = "the band is set per corner, 10% at tt and 25% at ss"
about = "worst band over the arcs of imvt_f__inv_1"

[[spec]]
name = "imvt_f__inv_1_edge_band_ss"
figure = "edges.imvt_f__inv_1_band_pct"
max = 25
unit = "%"
corners = ["ss"]
reason = "the band is set per corner, 10% at tt and 25% at ss"
about = "worst band over the arcs of imvt_f__inv_1"

[[spec]]
name = "inv_1_mixed_delay_ratio"
figure = "flavours.inv_1_delay_ratio"
max = 1.2
about = "worst arc of imvt_m__inv_1 over that of imvt_f__inv_1"
