proc imvt::cell::inv {name drive devices} {
    variable ::imvt::row
    set site [dict get $row site_width]
    set n [::imvt::netlist::fingers $name $devices n]
    set p [::imvt::netlist::fingers $name $devices p]
    if {[dict get $n l] != [dict get $p l]} {
        ::imvt::fail l "$name: nfet L [dict get $n l] and pfet L [dict get $p l] differ, and the\
            inverter's gate columns run through both"
    }
    set length [dict get $n l]
    set left [dict get $row diff_side_edge]

    set implants {}
    set reach 0.0
    foreach device [list $n $p] {
        if {[dict get $device nf] > 3} {
            ::imvt::fail nf "$name holds at most three gate columns, not [dict get $device nf]"
        }
        set implant [dict get $::imvt::device [dict get $device type] implant]
        if {$implant ne "none"} {
            lappend implants $implant
        }
        set reach [expr {max($reach, [::imvt::fet_length [dict get $device nf] $length])}]
    }
    # Two gate columns fit in three sites, and a third takes a fourth.
    set width [expr {ceil((2 * $left + $reach) / $site - 1e-6) * $site}]
    ::imvt::frame $width $implants logic

    # DEVICES
    set n_width [dict get $n w]
    set nfet [::imvt::fet [dict get $n draw] $n_width $length [dict get $n nf] none \
        [list $left [expr {[dict get $row nfet_top] - $n_width}]]]
    set pfet [::imvt::fet [dict get $p draw] [dict get $p w] $length [dict get $p nf] none \
        [list $left [dict get $row pfet_bottom]]]
    foreach fet [list $nfet $pfet] {
        ::imvt::check_gate_sides $name $fet $width
    }

    # INPUT CONTACT AND POLY
    set pad [::imvt::input_contact [expr {max([lindex [dict get $row li_track_x] 0], [::imvt::poly_contact_side])}]]
    lassign [dict get $pad poly] pad_left pad_bottom pad_right pad_top
    set columns [lsort -unique -real -index 0 [concat [dict get $nfet gates] [dict get $pfet gates]]]
    ::imvt::rect poly $pad_left $pad_bottom [lindex $columns end 1] $pad_top
    foreach column $columns {
        lassign $column gate_left gate_right
        set low [expr {$column in [dict get $nfet gates] ? [dict get $row nfet_top] : $pad_bottom}]
        set high [expr {$column in [dict get $pfet gates] ? [dict get $row pfet_bottom] : $pad_top}]
        ::imvt::rect poly $gate_left $low $gate_right $high
    }

    # SOURCES TO THE RAILS
    # Terminals alternate from the left, source, drain, source and so on.
    set li_rail [expr {[dict get $row li_rail_width] / 2.0}]
    set height [dict get $row height]
    foreach {fet low high} [list $nfet [expr {-$li_rail}] {} $pfet {} [expr {$height + $li_rail}]] {
        foreach terminal [dict get $fet terminals] index [::imvt::indices [dict get $fet terminals]] {
            if {$index % 2 == 0} {
                lassign [dict get $terminal li] left_edge bottom right_edge top
                ::imvt::rect locali $left_edge [expr {$low eq "" ? $bottom : $low}] \
                    $right_edge [expr {$high eq "" ? $top : $high}]
            }
        }
    }

    # DRAINS TO Y
    # The first drains meet in one strip. Later ones reach it along a bar between the nfet and
    # pfet regions.
    set drain_n [dict get [lindex [dict get $nfet terminals] 1] li]
    set drain_p [dict get [lindex [dict get $pfet terminals] 1] li]
    set output [list [lindex $drain_n 0] [lindex $drain_n 1] [lindex $drain_p 2] [lindex $drain_p 3]]
    ::imvt::rect locali {*}$output
    set half [expr {[dict get $row li_rail_width] / 2.0}]
    set bar_y [dict get $pad y]
    set bar_right ""
    foreach fet [list $nfet $pfet] {
        foreach terminal [dict get $fet terminals] index [::imvt::indices [dict get $fet terminals]] {
            if {$index % 2 == 1 && $index > 1} {
                lassign [dict get $terminal li] left_edge bottom right_edge top
                ::imvt::rect locali $left_edge [expr {min($bottom, $bar_y - $half)}] \
                    $right_edge [expr {max($top, $bar_y + $half)}]
                set bar_right [expr {$bar_right eq "" ? $right_edge : max($bar_right, $right_edge)}]
            }
        }
    }
    if {$bar_right ne ""} {
        ::imvt::rect locali [lindex $output 0] [expr {$bar_y - $half}] $bar_right [expr {$bar_y + $half}]
    }

    set shapes [::imvt::supply_shapes $width]
    dict set shapes A [list locali [dict get $pad li] input signal]
    dict set shapes Y [list locali $output output signal]
    ::imvt::ports {A VGND VNB VPB VPWR Y} $shapes
    return [dict create width $width nfet $nfet pfet $pfet]
}
