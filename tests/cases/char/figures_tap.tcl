cell imvt__tap_1
corner tt
setting {section tt supply 1.8 temperature 25}
supplies {VGND VPWR}
grid {slews {0.01 0.04 0.1 0.4 1.5} loads {0.0005 0.0025 0.01 0.03 0.08} spec_slew 0.1 spec_load 0.01}
leakage {0 {when {} power 0.0 vector {}}}
mean_leakage 0.0
capacitance {}
arcs {}
