cell imvt_f__inv_1
corner tt
setting {section tt supply 1.8 temperature 25}
supplies {VGND VNB VPB VPWR}
grid {slews {0.04 0.1} loads {0.01 0.03} spec_slew 0.1 spec_load 0.01}
leakage {
    0 {when !A power 0.005 vector {A 0}}
    1 {when A power 0.35 vector {A 1}}
}
mean_leakage 0.1775
capacitance {A {rise 0.0025 fall 0.0024}}
arcs {
