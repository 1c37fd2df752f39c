# A tap on every row, no diffusion further than LU.2 from one.
source [file join $::env(PLATFORM_DIR) .. .. tech template.tcl]

tapcell -distance [dict get $imvt::row tap_distance] -tapcell_master $::env(TAP_CELL_NAME)
