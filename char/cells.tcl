namespace eval char {
    # FUNCTIONS
    # Each function is written once, in the operators that Liberty, Verilog and Tcl's expr share
    # (!, &, |, ^ and parentheses), so the three views read the same string.
    variable functions [dict create \
        inv  [dict create about "Inverter." inputs {A} outputs {Y "!A"}] \
        nand3 [dict create about "Three-input NAND." inputs {A B C} outputs {Y "!(A&B&C)"}] \
        tap  [dict create about "Well tap: ptap to VGND and ntap to VPWR." inputs {} outputs {}] \
        fill [dict create about "Fill." inputs {} outputs {}] \
    ]

    # SPEC POINT
    # The specification's point, written only here: a straight input ramp whose slew, from the low
    # to the high threshold, is spec_slew ns, delays from the input's delay threshold to the
    # output's, and on each output the cell's spec load in pF. That load is spec_load for every
    # cell but those that spec_loads names by function and drive. The thresholds are shares of the
    # supply. The benches, the characteriser and the reports read these values.
    variable spec_slew 0.1
    variable spec_load 0.01
    variable spec_loads [dict create rdbuf_2 0.02]
    variable thresholds [dict create low 0.2 delay 0.5 high 0.8]

    # STARTING GRIDS
    # Input slews in ns (low to high threshold) and output loads in pF per drive, from which make
    # grids refines each cell's own grid (char/grids.tcl). The spec point is a point of every grid,
    # so that capacitance and the Verilog delays are read there.
    variable slews {0.01 0.04 0.1 0.4 1.5}
    variable loads [dict create \
        1 {0.0005 0.0025 0.01 0.03 0.08} \
        2 {0.001 0.005 0.02 0.06 0.16} \
    ]

    # SUPPLIES
    variable power {VPWR VPB}
    variable ground {VGND VNB}
}
