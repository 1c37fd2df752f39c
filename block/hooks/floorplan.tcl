# A dont_touch instance is skipped by global_connect, so its supply pins are joined first.
source $::env(PLATFORM_DIR)/global_connect.tcl
set_dont_touch [get_cells *]
