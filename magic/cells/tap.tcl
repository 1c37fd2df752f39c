proc imvt::cell::tap {name drive devices} {
    if {[llength $devices]} {
        ::imvt::fail devices "$name is a tap cell, and its schematic holds [llength $devices] devices"
    }
    if {$drive != 1} {
        ::imvt::fail drive "$name: imvt::tapstrip draws one tap column, so the tap cell is one site wide"
    }
    set width [dict get $::imvt::row site_width]
    ::imvt::frame $width {} tap
    ::imvt::tapstrip
    ::imvt::ports {VGND VPWR} [::imvt::supply_shapes $width]
    return [dict create width $width]
}
