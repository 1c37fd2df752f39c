namespace eval char {
    # FUNCTIONS
    # Each function is written once, in the operators that Liberty, Verilog and Tcl's expr share
    # (!, &, |, ^ and parentheses), so the three views read the same string.
    variable functions [dict create \
        inv  [dict create about "Inverter." inputs {A} outputs {Y "!A"}] \
        tap  [dict create about "Well tap: ptap to VGND and ntap to VPWR." inputs {} outputs {}] \
        fill [dict create about "Fill." inputs {} outputs {}] \
    ]

    # GRIDS
    # Input slews in ns (20 to 80%) and output loads in pF per drive. The spec point (0.1 ns, 10 fF
    # at drive 1) is a grid point, so that capacitance and the Verilog delays are read there.
    variable slews {0.01 0.04 0.1 0.4 1.5}
    variable loads [dict create \
        1 {0.0005 0.0025 0.01 0.03 0.08} \
        2 {0.001 0.005 0.02 0.06 0.16} \
    ]
    variable spec_slew 0.1
    variable spec_loads [dict create 1 0.01 2 0.02]

    # SUPPLIES
    variable power {VPWR VPB}
    variable ground {VGND VNB}
}
