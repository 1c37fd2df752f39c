# Fill carries the rails, wells and select bands only, so that gaps in a placed row keep nwell
# and the select bands continuous. Its drive is its width in sites.

proc imvt::cell::fill {name drive devices} {
    if {[llength $devices]} {
        ::imvt::fail devices "$name is a fill cell, and its schematic holds [llength $devices] devices"
    }
    set width [expr {$drive * [dict get $::imvt::row site_width]}]
    ::imvt::frame $width {} logic
    ::imvt::ports {VGND VNB VPB VPWR} [::imvt::supply_shapes $width]
    return [dict create width $width]
}
