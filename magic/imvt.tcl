# Sourced after tech/template.tcl. Every length is in um.

namespace eval imvt {
    variable hints [dict create]
    variable lambda 0.01 ;# unit of cell properties set from Tcl
}

# DRAWING
proc imvt::um {value} {
    return "[snap $value]um"
}

proc imvt::rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc imvt::rule {name} {
    variable rule
    return [dict get $rule $name]
}

proc imvt::fail {what message} {
    error "imvt: $what: $message" {} [list IMVT $what]
}

# Mask hints are kept per implant and written as cell properties once the cell is finished.
proc imvt::hint {layer x0 y0 x1 y1} {
    variable hints
    dict lappend hints $layer [list $x0 $y0 $x1 $y1]
}

proc imvt::lambda {value} {
    variable lambda
    return [format %.1f [expr {$value / $lambda}]]
}

proc imvt::write_hints {} {
    variable hints
    dict for {layer boxes} $hints {
        set values {}
        foreach rectangle $boxes {
            foreach value $rectangle {
                lappend values [lambda $value]
            }
        }
        property MASKHINTS_[string toupper $layer] [join $values]
    }
    set hints [dict create]
}

# DEVICE
# The drawn device for a type and width. An nfet_01v8 below the model floor is drawn as scnfet
# and extracts as special_nfet_01v8.
proc imvt::device_of {type w l} {
    variable device
    if {![dict exists $device $type] || $type eq "special_nfet_01v8"} {
        fail type "unknown device type '$type' (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt)"
    }
    if {![string is double -strict $w] || [snap $w] != $w} {
        fail w "width '$w' is not a number on the [set imvt::grid] um grid"
    }
    if {![string is double -strict $l] || [snap $l] != $l} {
        fail l "length '$l' is not a number on the [set imvt::grid] um grid"
    }
    if {$l < [rule poly.1a]} {
        fail l "L $l is below poly.1a ([rule poly.1a] um)"
    }
    set entry [dict get $device $type]
    if {$w < [dict get $entry wmin]} {
        set special special_nfet_01v8
        if {[drawn_type $type $w] eq $special && $w >= [dict get $device $special wmin]} {
            set entry [dict get $device $special]
            if {$l > [dict get $entry lmax]} {
                fail l "L $l is above [dict get $entry lmax] um, the model range of $special at W $w"
            }
            return [dict merge $entry [dict create type $special]]
        }
        if {$type eq "nfet_01v8_lvt"} {
            fail w "W $w is below [dict get $entry wmin] um, where $type has no model"
        }
        set floor [expr {$type eq "nfet_01v8" ? [dict get $device $special wmin] : [dict get $entry wmin]}]
        fail w "W $w is below difftap.2 ($floor um) for $type"
    }
    return [dict merge $entry [dict create type $type]]
}

# Contacts that fit in a source or drain of width w, licon.5c from its ends.
proc imvt::contact_count {w} {
    set room [expr {$w - 2 * [rule licon.5c]}]
    return [expr {int(floor(($room / [rule licon.1] + 1.0) / 2.0 + 1e-6))}]
}

# Lengths of an outer source or drain with a contact, of one left open for a neighbour (half of
# poly.2), and of one between two gates.
proc imvt::terminal_lengths {} {
    set licon [rule licon.1]
    return [dict create \
        contacted [expr {[rule licon.5a] + $licon + [rule licon.11]}] \
        open [expr {[rule poly.2] / 2.0}] \
        middle [expr {2 * [rule licon.11] + $licon}]]
}

# Diffusion length of an unshared device of nf fingers.
proc imvt::fet_length {nf l} {
    set lengths [terminal_lengths]
    return [snap [expr {2 * [dict get $lengths contacted] + $nf * $l + ($nf - 1) * [dict get $lengths middle]}]]
}

proc imvt::indices {items} {
    set result {}
    for {set index 0} {$index < [llength $items]} {incr index} {
        lappend result $index
    }
    return $result
}

proc imvt::fet {type w l nf share {origin {0 0}}} {
    set entry [device_of $type $w $l]
    if {![string is integer -strict $nf] || $nf < 1} {
        fail nf "finger count '$nf' must be a whole number of at least 1"
    }
    set sides [dict create none {} left {left} right {right} both {left right}]
    if {![dict exists $sides $share]} {
        fail share "share '$share' is not one of none, left, right, both"
    }
    set count [contact_count $w]
    if {$count < 1} {
        fail w "W $w holds no licon with licon.5c at both ends"
    }
    lassign $origin x0 y0
    set polarity [dict get $entry polarity]
    set diffusion [expr {$polarity eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$polarity eq "n" ? "ndc" : "pdc"}]
    set licon [rule licon.1]

    # Source and drain lengths
    set lengths [terminal_lengths]
    set middle [dict get $lengths middle]
    set left_end [dict get $lengths [expr {"left" in [dict get $sides $share] ? "open" : "contacted"}]]
    set right_end [dict get $lengths [expr {"right" in [dict get $sides $share] ? "open" : "contacted"}]]
    set x1 [expr {$x0 + $left_end + $nf * $l + ($nf - 1) * $middle + $right_end}]
    set y1 [expr {$y0 + $w}]
    rect $diffusion $x0 $y0 $x1 $y1

    # Gates
    set gates {}
    set x [expr {$x0 + $left_end}]
    for {set finger 0} {$finger < $nf} {incr finger} {
        rect [dict get $entry layer] $x $y0 [expr {$x + $l}] $y1
        rect poly $x [expr {$y0 - [rule poly.8]}] [expr {$x + $l}] $y0
        rect poly $x $y1 [expr {$x + $l}] [expr {$y1 + [rule poly.8]}]
        lappend gates [list [snap $x] [snap [expr {$x + $l}]]]
        set x [expr {$x + $l + $middle}]
    }

    # Source and drain contacts
    set column [expr {(2 * $count - 1) * $licon}]
    set cy0 [down [expr {$y0 + ($w - $column) / 2.0}]]
    set terminals {}
    for {set index 0} {$index <= $nf} {incr index} {
        if {($index == 0 && "left" in [dict get $sides $share]) || ($index == $nf && "right" in [dict get $sides $share])} {
            lappend terminals {}
            continue
        }
        if {$index == 0} {
            set cx [expr {$x0 + [rule licon.5a] + $licon / 2.0}]
        } else {
            set cx [expr {[lindex $gates [expr {$index - 1}] 1] + [rule licon.11] + $licon / 2.0}]
        }
        for {set k 0} {$k < $count} {incr k} {
            set cy [expr {$cy0 + 2 * $k * $licon}]
            rect $contact [expr {$cx - $licon / 2.0}] $cy [expr {$cx + $licon / 2.0}] [expr {$cy + $licon}]
        }
        set li [list [snap [expr {$cx - $licon / 2.0}]] [snap [expr {$cy0 - [rule li.5]}]] \
            [snap [expr {$cx + $licon / 2.0}]] [snap [expr {$cy0 + $column + [rule li.5]}]]]
        rect locali {*}$li
        lappend terminals [dict create x [snap $cx] li $li]
    }

    # Implant
    set implant [dict get $entry implant]
    set extent [list [snap $x0] [snap [expr {$y0 - [rule poly.8]}]] [snap $x1] [snap [expr {$y1 + [rule poly.8]}]]]
    if {$implant ne "none"} {
        set enclosure [rule [dict get {lvtn lvtn.4b hvtp hvtp.5} $implant]]
        set box [list [snap [expr {[lindex $gates 0 0] - $enclosure}]] [snap [expr {$y0 - $enclosure}]] \
            [snap [expr {[lindex $gates end 1] + $enclosure}]] [snap [expr {$y1 + $enclosure}]]]
        hint $implant {*}$box
        set extent [list [expr {min([lindex $extent 0], [lindex $box 0])}] [expr {min([lindex $extent 1], [lindex $box 1])}] \
            [expr {max([lindex $extent 2], [lindex $box 2])}] [expr {max([lindex $extent 3], [lindex $box 3])}]]
    }

    return [dict create type [dict get $entry type] model [dict get $entry model] polarity $polarity \
        implant $implant w $w l $l nf $nf share $share \
        diffusion [list [snap $x0] [snap $y0] [snap $x1] [snap $y1]] \
        gates $gates terminals $terminals extent $extent]
}

# ROW FRAME
# Rails, wells, select bands and threshold bands of a row cell of the given width. implants
# lists the bands present (lvtn, hvtp), and kind is logic or tap.
proc imvt::frame {width implants {kind logic}} {
    variable row
    set height [dict get $row height]
    set site [dict get $row site_width]
    set sites [expr {$width / $site}]
    if {abs($sites - round($sites)) > 1e-6 || $sites < 1} {
        fail width "cell width $width is not a whole number of $site um sites"
    }

    # Rails
    set rail [expr {[dict get $row rail_width] / 2.0}]
    set li_rail [expr {[dict get $row li_rail_width] / 2.0}]
    set half [expr {[rule ct.1] / 2.0}]
    foreach y [list 0 $height] {
        rect metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
        rect locali 0 [expr {$y - $li_rail}] $width [expr {$y + $li_rail}]
        for {set k 0} {$k < round($sites)} {incr k} {
            set x [expr {($k + 0.5) * $site}]
            rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }

    # Wells
    set overhang [dict get $row select_overhang]
    set nwell_side [dict get $row nwell_side]
    rect nwell [expr {-$nwell_side}] [dict get $row nwell_bottom] [expr {$width + $nwell_side}] [dict get $row nwell_top]

    # Select bands
    if {$kind eq "tap"} {
        hint psdm 0 {*}[lindex [dict get $row tap_psdm_span] 0] $width [lindex [dict get $row tap_psdm_span] 1]
        hint nsdm 0 [lindex [dict get $row tap_nsdm_span] 0] $width [lindex [dict get $row tap_nsdm_span] 1]
    } else {
        hint nsdm 0 [expr {-$overhang}] $width [dict get $row select_split]
        hint psdm 0 [dict get $row select_split] $width [expr {$height + $overhang}]
    }

    # Threshold bands
    foreach implant $implants {
        if {$implant ni {lvtn hvtp}} {
            fail implants "unknown band '$implant' (lvtn, hvtp)"
        }
        lassign [dict get $row ${implant}_band] low high
        hint $implant 0 $low $width $high
    }

    if {$kind eq "logic"} {
        rect pwell 0 0 $width [dict get $row nfet_top]
    }

    property FIXED_BBOX "0 0 [lambda $width] [lambda $height]"
    property LEFsite [dict get $row site]
    property LEFclass [expr {$kind eq "tap" ? "CORE WELLTAP" : "CORE"}]
    property LEFsymmetry "X Y"
}

# TAPS
proc imvt::tapstrip {{origin {0 0}}} {
    variable row
    lassign $origin x0 y0
    set site [dict get $row site_width]
    set licon [rule licon.1]
    set x [expr {$x0 + ($site - $licon) / 2.0}]
    set height [dict get $row height]
    set li_rail [expr {[dict get $row li_rail_width] / 2.0}]
    set ports {}
    foreach {diffusion contact span rail} [list psubdiff psubdiffcont ptap_span 0 nsubdiff nsubdiffcont ntap_span $height] {
        lassign [dict get $row $span] low high
        set low [expr {$y0 + $low}]
        set high [expr {$y0 + $high}]
        rect $diffusion $x $low [expr {$x + $licon}] $high
        set cy [down [expr {($low + $high - $licon) / 2.0}]]
        rect $contact $x $cy [expr {$x + $licon}] [expr {$cy + $licon}]
        if {$rail == 0} {
            rect locali $x [expr {$y0 - $li_rail}] [expr {$x + $licon}] [expr {$cy + $licon + [rule li.5]}]
        } else {
            rect locali $x [expr {$cy - [rule li.5]}] [expr {$x + $licon}] [expr {$y0 + $height + $li_rail}]
        }
        lappend ports $diffusion [list [snap $x] [snap $low] [snap [expr {$x + $licon}]] [snap $high]]
    }
    return $ports
}

# PINS
proc imvt::pin {name layer x0 y0 x1 y1 index class use} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port $name make $index
    port $name class $class
    port $name use $use
}

# Ports are numbered in the order given, which is the schematic's port order.
proc imvt::ports {order shapes} {
    set index 0
    foreach name $order {
        if {![dict exists $shapes $name]} {
            fail ports "no shape for port $name"
        }
        lassign [dict get $shapes $name] layer rectangle class use
        pin $name $layer {*}$rectangle [incr index] $class $use
    }
}

# Shapes of the supply ports of a row cell of the given width.
proc imvt::supply_shapes {width} {
    variable row
    set height [dict get $row height]
    set rail [expr {[dict get $row rail_width] / 2.0}]
    set nwell [list 0 [dict get $row nwell_bottom] $width $height]
    set pwell [list 0 0 $width [dict get $row nfet_top]]
    return [dict create \
        VGND [list metal1 [list 0 [expr {-$rail}] $width $rail] inout ground] \
        VPWR [list metal1 [list 0 [expr {$height - $rail}] $width [expr {$height + $rail}]] inout power] \
        VNB [list pwell $pwell inout ground] \
        VPB [list nwell $nwell inout power]]
}

# INPUTS
# Least distance from a side edge to the centre of a poly contact, so that its poly keeps half
# of poly.2 and its NPC (grown licon.npc around the contact) half of npc.2 from the edge.
proc imvt::poly_contact_side {} {
    set poly [expr {[rule poly.2] / 2.0 + [rule licon.8]}]
    set npc [expr {[rule npc.2] / 2.0 + [rule licon.npc]}]
    return [up [expr {max($poly, $npc) + [rule licon.1] / 2.0}]]
}

# Poly contact on the li1 track that lies between the nfet and pfet regions, licon.14 from the
# nfets and licon.9 from the pfets.
proc imvt::input_contact {cx} {
    variable row
    set half [expr {[rule licon.1] / 2.0}]
    set low [expr {[dict get $row nfet_top] + [rule licon.14] + $half}]
    set high [expr {[dict get $row pfet_bottom] - [rule licon.9] - $half}]
    lassign [dict get $row li_track_y] start pitch
    set cy ""
    for {set y $start} {$y <= $high + 1e-6} {set y [expr {$y + $pitch}]} {
        if {$y >= $low - 1e-6} {
            set cy [snap $y]
            break
        }
    }
    if {$cy eq ""} {
        fail input "no li1 track between $low and $high holds a poly contact"
    }
    rect pc [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    set poly [list [snap [expr {$cx - $half - [rule licon.8]}]] [snap [expr {$cy - $half - [rule licon.8a]}]] \
        [snap [expr {$cx + $half + [rule licon.8]}]] [snap [expr {$cy + $half + [rule licon.8a]}]]]
    rect poly {*}$poly
    set track [lindex [dict get $row li_track_x] 0]
    set li [list [snap [expr {min($cx, $track) - $half}]] [snap [expr {$cy - $half - [rule li.5]}]] \
        [snap [expr {$cx + $half}]] [snap [expr {$cy + $half + [rule li.5]}]]]
    rect locali {*}$li
    return [dict create x $cx y $cy poly $poly li $li]
}

proc imvt::check_gate_sides {name fet width} {
    variable row
    set margin [dict get $row gate_side_edge]
    foreach gate [dict get $fet gates] {
        lassign $gate x0 x1
        if {$x0 < $margin - 1e-6 || $x1 > $width - $margin + 1e-6} {
            fail placement "$name: gate at x $x0 to $x1 is closer than gate_side_edge ($margin um) to a side edge"
        }
    }
}
