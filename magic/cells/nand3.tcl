namespace eval imvt::cell {
    variable nand3_sites 5 ;# one chain at any L and order of types that the primitives take
}

# The pfet of each input, in the order of the stack's gates. Each input takes exactly one pfet
# of one finger from Y to VPWR, because parallel draws one gate above each column of the stack.
proc imvt::cell::nand3_pull_up {name devices stack ports} {
    set chains [::imvt::netlist::chains $name $devices p Y VPWR $ports]
    set inputs [dict get $stack gates]
    foreach chain $chains {
        set first [lindex $chain 0]
        if {[llength $chain] != 1} {
            ::imvt::fail pull_up "$name: [dict get $first name] leads from Y to VPWR through\
                [llength $chain] pfets in series, where the pull-up holds one pfet per input in parallel"
        }
        if {[dict get $first gate] ni $inputs} {
            ::imvt::fail pull_up "$name: [dict get $first name] has gate [dict get $first gate], which drives\
                no device of the stack ([join $inputs {, }])"
        }
        if {[dict get $first fingers] != 1} {
            ::imvt::fail nf "$name: [dict get $first name] has [dict get $first fingers] fingers (nf times m),\
                where the pull-up takes one nf=1 pfet above each gate column of the stack"
        }
    }

    set pfets {}
    foreach input $inputs {
        set found [lmap chain $chains {
            set pfet [lindex $chain 0]
            if {[dict get $pfet gate] ne $input} {
                continue
            }
            set pfet
        }]
        if {[llength $found] == 0} {
            ::imvt::fail pull_up "$name: no pfet from Y to VPWR has gate $input"
        }
        if {[llength $found] > 1} {
            ::imvt::fail pull_up "$name: [llength $found] pfets from Y to VPWR have gate $input\
                ([join [lmap pfet $found {dict get $pfet name}] {, }]), where the pull-up holds one per input"
        }
        lappend pfets [lindex $found 0]
    }

    foreach key {type w l} {
        if {[llength [lsort -unique [lmap pfet $pfets {dict get $pfet $key}]]] != 1} {
            ::imvt::fail $key "$name: the parallel pfets differ in $key, and parallel draws one type, W and L"
        }
    }
    return $pfets
}

proc imvt::cell::nand3 {name drive devices ports} {
    variable ::imvt::row
    variable nand3_sites

    # DEVICES FROM THE NETLIST
    set stack [::imvt::netlist::stack $name $devices n Y VGND $ports]
    if {[dict get $stack chains] != 1} {
        ::imvt::fail chains "$name: the pull-down runs in [dict get $stack chains] chains, and the builder draws\
            one, because a second chain's output and pads would need joins in met1 that it does not draw"
    }
    set pfets [nand3_pull_up $name $devices $stack $ports]
    set pfet [lindex $pfets 0]
    set l [dict get $stack l]
    if {[dict get $pfet l] != $l} {
        ::imvt::fail l "$name: pfet L [dict get $pfet l] and nfet L $l differ, and each input's pfet gate\
            stands in the column of its stack gate"
    }
    set pfet_type [::imvt::netlist::drawing_type $name [dict get $pfet type] [dict get $pfet w]]
    if {[dict get $pfet w] > [::imvt::finger_max $pfet_type] + 1e-6} {
        set edge [expr {[dict get $::imvt::device $pfet_type implant] eq "none" ? "gate_row_edge" : "implant_gate_row_edge"}]
        ::imvt::fail w "$name: pfet W [dict get $pfet w] is above [::imvt::finger_max $pfet_type] um, the widest\
            $pfet_type finger of the row ($edge from the row edge)"
    }

    set half [expr {[::imvt::rule li.1] / 2.0}]
    set lengths [::imvt::terminal_lengths]
    set site [dict get $row site_width]

    # Left end
    # The output's li1 crosses the contact track on the first li1 track, li.3 clear of the first
    # pad, and no closer to the side edge than diff_side_edge lets the diffusion come.
    set track [lindex [dict get $row li_track_x] 0]
    set reach [expr {[dict get $lengths contacted] + $l / 2.0 - [::imvt::rule licon.1] / 2.0}]
    set x0 [::imvt::up [expr {max([dict get $row diff_side_edge], $track + $half + [::imvt::rule li.3] - $reach)}]]

    # DEVICES
    set types [lmap type [dict get $stack types] {::imvt::netlist::drawing_type $name $type [dict get $stack w]}]
    set nfets [::imvt::stack n $types [dict get $stack w] $l 1 [list $x0 0]]
    set lefts [lmap gate [dict get $nfets gates] {dict get $gate x0}]
    set pull_up [::imvt::parallel $pfet_type [dict get $pfet w] $l $lefts [list $x0 0]]
    set right [::imvt::snap [expr {max([lindex [dict get $nfets diffusion] 2], [lindex [dict get $pull_up diffusion] 2])}]]
    set span [::imvt::snap [expr {$right + [dict get $row diff_side_edge]}]]
    set sites [expr {int(ceil($span / $site - 1e-6))}]
    if {$sites > $nand3_sites} {
        ::imvt::fail width "$name needs $sites sites ($span um, its diffusion to x $right and diff_side_edge),\
            over the $nand3_sites sites of a nand3 of one chain"
    }
    set width [::imvt::snap [expr {$sites * $site}]]

    # Full-width bands only where every device of a polarity shares its type
    set implants {}
    foreach group [list [dict get $nfets types] [list [dict get $pull_up type]]] {
        set kinds [lsort -unique [lmap type $group {dict get $::imvt::device $type implant}]]
        if {[llength $kinds] == 1 && $kinds ne "none"} {
            lappend implants $kinds
        }
    }
    ::imvt::frame $width $implants logic
    set gates [concat [dict get $nfets gates] [dict get $pull_up gates]]
    ::imvt::band_edges $width [concat [dict get $nfets bands] [dict get $pull_up bands]] $gates
    foreach fet [list $nfets $pull_up] {
        ::imvt::check_gate_sides $name [dict create gates [lmap gate [dict get $fet gates] {
            list [dict get $gate x0] [dict get $gate x1]}]] $width
    }

    # Pads against the pull-up's columns
    set pad_nets [lmap pad [dict get $nfets pads] {list [lindex [dict get $stack gates] [dict get $pad position]] [dict get $pad poly]}]
    lassign [dict get $row pad_span] pad_low pad_high
    set columns {}
    foreach gate [dict get $pull_up gates] net [dict get $stack gates] {
        lassign [dict get $gate box] gx0 - gx1 gy1
        lappend columns [list $net [list $gx0 $pad_low $gx1 [expr {$gy1 + [::imvt::rule poly.8]}]]]
    }
    ::imvt::check_pads $pad_nets $columns

    # RAILS
    set height [dict get $row height]
    set li_rail [expr {[dict get $row li_rail_width] / 2.0}]
    foreach terminal [dict get $nfets terminals] {
        if {[dict get $terminal net] eq "rail"} {
            lassign [dict get $terminal li] strap_left - strap_right strap_top
            ::imvt::rect locali $strap_left [expr {-$li_rail}] $strap_right $strap_top
        }
    }
    set outputs {}
    foreach terminal [dict get $pull_up terminals] index [::imvt::indices [dict get $pull_up terminals]] {
        if {$index % 2} {
            lassign [dict get $terminal li] strap_left strap_bottom strap_right -
            ::imvt::rect locali $strap_left $strap_bottom $strap_right [expr {$height + $li_rail}]
        } else {
            lappend outputs $terminal
        }
    }

    # OUTPUT
    # One li1 bar on the first track from the stack's output contact to the first pfet drain.
    # The other pfet drains join it in met1, because the pfet sources between them run to VPWR.
    set out [lindex [dict get $nfets terminals] 0]
    set low [lindex [dict get $out li] 1]
    set high [lindex [dict get [lindex $outputs 0] li] 3]
    set bar [lmap value [list [expr {$track - $half}] $low [expr {$track + $half}] $high] {::imvt::snap $value}]
    ::imvt::rect locali {*}$bar
    set drains [lmap terminal $outputs {dict get $terminal x}]
    lassign [dict get [lindex $outputs 0] li] - drain_low - drain_high
    set strap [::imvt::mcon_bar $drains [::imvt::down [expr {($drain_low + $drain_high) / 2.0}]]]

    # INPUTS
    set pieces [::imvt::pin_pieces [lmap pad [dict get $nfets pads] {dict get $pad li}] [list $bar] $width]
    set shapes [::imvt::supply_shapes $width]
    foreach piece $pieces pad [dict get $nfets pads] {
        dict set shapes [lindex [dict get $stack gates] [dict get $pad position]] [list locali $piece input signal]
    }
    dict set shapes Y [list locali $bar output signal]
    ::imvt::ports $ports $shapes

    set pitches {}
    foreach pad [lrange [dict get $nfets pads] 0 end-1] next [lrange [dict get $nfets pads] 1 end] {
        lappend pitches [::imvt::snap [expr {[dict get $next x] - [dict get $pad x]}]]
    }
    return [dict create sites $sites width $width left $x0 right $right span $span pitches $pitches strap $strap]
}
