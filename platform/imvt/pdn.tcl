source [file join $::env(PLATFORM_DIR) .. .. tech template.tcl]

source [file join $::env(PLATFORM_DIR) global_connect.tcl]

set_voltage_domain -name CORE -power VPWR -ground VGND

# CORE GRID
# met1 rails on the 2.38 um rows, joined by met4 straps that carry the block's supply pins.
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width [dict get $imvt::row rail_width] -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 13.6 -offset 3.4
add_pdn_connect -grid core -layers {met1 met4}
