# Taps in OpenROAD's checkerboard at the LU.2 distance. Mirrored rows share their wells, so a
# tap in either row of a pair serves both.
source [file join $::env(PLATFORM_DIR) .. .. tech template.tcl]

tapcell -distance [dict get $imvt::row tap_distance] -tapcell_master $::env(TAP_CELL_NAME)
