cell imvt_f__inv_1
corner tt
setting {section tt supply 1.8 temperature 25}
supplies {VGND VNB VPB VPWR}
grid {slews {0.1 1.5} loads {0.01 0.03} spec_slew 0.1 spec_load 0.01}
leakage {
    0 {when !A power 0.005 vector {A 0}}
    1 {when A power 0.35 vector {A 1}}
}
mean_leakage 0.1775
capacitance {A {rise 0.0025 fall 0.0024}}
arcs {
    {input A output Y sense negative_unate tables {
        rise {
            {0.1 0.01} {delay 0.06 slew 0.3 energy 0.0035 capacitance 0.0024 input_edge fall}
            {0.1 0.03} {delay 0.12 slew 0.9 energy 0.0033 capacitance 0.0024 input_edge fall}
            {1.5 0.01} {delay 0.3 slew 0.7 energy 0.0041 capacitance 0.0024 input_edge fall}
            {1.5 0.03} {delay 0.5 slew 1.5001 energy 0.0039 capacitance 0.0024 input_edge fall}
        }
        fall {
            {0.1 0.01} {delay 0.05 slew 0.25 energy -0.0019 capacitance 0.0025 input_edge rise}
            {0.1 0.03} {delay 0.1 slew 0.8 energy -0.0018 capacitance 0.0025 input_edge rise}
            {1.5 0.01} {delay 0.2 slew 0.6 energy -0.0012 capacitance 0.0025 input_edge rise}
            {1.5 0.03} {delay 0.4 slew 1.2 energy -0.0011 capacitance 0.0025 input_edge rise}
        }
    }}
}
