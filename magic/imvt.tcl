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
# A length on the 0.005 um grid.
proc imvt::on_grid {value} {
    return [expr {[string is double -strict $value] && ![catch {snap $value} snapped] && $snapped == $value}]
}

# The drawn device for a type and width. An nfet_01v8 below the model floor is drawn as scnfet
# and extracts as special_nfet_01v8.
proc imvt::device_of {type w l} {
    variable device
    if {![dict exists $device $type] || $type eq "special_nfet_01v8"} {
        fail type "unknown device type '$type' (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt)"
    }
    if {![on_grid $w]} {
        fail w "width '$w' is not a number on the [set imvt::grid] um grid"
    }
    if {![on_grid $l]} {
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
    # The kit's tech file locks scnfet, so Magic paints nothing for a special_nfet_01v8 gate
    # until the layer is unlocked, and the diffusion runs on under the poly.
    tech unlock [dict get $entry layer]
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
        lappend terminals [dict create x [snap $cx] li [contact_column $contact $cx $y0 $w]]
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

# GUARD RINGS
# An origin of two lengths on the grid.
proc imvt::check_origin {origin} {
    if {[catch {llength $origin} count] || $count != 2 || ![on_grid [lindex $origin 0]] || ![on_grid [lindex $origin 1]]} {
        fail origin "origin '$origin' is not two numbers on the [set imvt::grid] um grid"
    }
}

# Bounding box of a list of boxes.
proc imvt::bounds {boxes} {
    lassign [lindex $boxes 0] x0 y0 x1 y1
    foreach box $boxes {
        set x0 [expr {min($x0, [lindex $box 0])}]
        set y0 [expr {min($y0, [lindex $box 1])}]
        set x1 [expr {max($x1, [lindex $box 2])}]
        set y1 [expr {max($y1, [lindex $box 3])}]
    }
    return [list [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}

# Starts of as many cuts of a size as fit between low and high at a spacing, centred there.
proc imvt::cut_row {size space low high} {
    set count [expr {int(floor(($high - $low - $size) / ($size + $space) + 1e-6)) + 1}]
    set start [down [expr {($low + $high - $count * $size - ($count - 1) * $space) / 2.0}]]
    set starts {}
    for {set k 0} {$k < $count} {incr k} {
        lappend starts [snap [expr {$start + $k * ($size + $space)}]]
    }
    return $starts
}

# Width of the ring's band, the same on tap, li1 and met1: an mcon with m1.4 on both sides.
proc imvt::ring_width {} {
    return [up [expr {max([rule licon.1], [rule li.1], [rule ct.1] + 2 * [rule m1.4])}]]
}

# Least opening of a ring of a kind, as {floor rule reason}. Tap, li1 and met1 keep their
# spacing across the opening, and so does the select layer that Magic grows around the tap. The
# nwell of an n ring covers the opening and the ring, and keeps nwell.1.
proc imvt::guardring_floor {kind} {
    lassign [dict get {p {psdm.1 psd.5b PSDM} n {nsdm.1 nsd.5b NSDM}} $kind] select enclosure implant
    set candidates [list \
        difftap.3 [rule difftap.3] "tap spacing across the opening" \
        li.3 [rule li.3] "li1 spacing across the opening" \
        m1.2 [rule m1.2] "met1 spacing across the opening" \
        $select [expr {[rule $select] + 2 * [rule $enclosure]}] \
            "$implant spacing across the opening, $implant reaching $enclosure past the tap"]
    if {$kind eq "n"} {
        lappend candidates nwell.1 [expr {[rule nwell.1] - 2 * ([ring_width] + [rule difftap.10])}] \
            "nwell width, nwell reaching difftap.10 past the ring"
    }
    set floor {0 {} {}}
    foreach {name value reason} $candidates {
        if {$value > [lindex $floor 0] + 1e-6} {
            set floor [list [up $value] $name $reason]
        }
    }
    return $floor
}

# A tap ring around an opening of w by h whose lower left corner is at origin: p+ in the
# substrate, tied to VGND, or n+ in an nwell over the ring and the opening, tied to VPWR. li1 and
# met1 cover the tap, joined to it by licon rows and to each other by mcon rows.
proc imvt::guardring {kind w h {origin {0 0}}} {
    if {$kind ni {p n}} {
        fail kind "unknown kind '$kind' (p, n)"
    }
    foreach parameter {w h} {
        if {![on_grid [set $parameter]]} {
            fail $parameter "$parameter '[set $parameter]' is not a number on the [set imvt::grid] um grid"
        }
    }
    check_origin $origin
    lassign [guardring_floor $kind] floor floor_rule reason
    foreach parameter {w h} {
        if {[set $parameter] < $floor - 1e-6} {
            fail $parameter "$parameter [set $parameter] is below $floor_rule ($floor um: $reason)"
        }
    }

    # Sides
    # Bottom and top run the outer length, left and right lie between them.
    lassign [lmap value $origin {snap $value}] x0 y0
    set x1 [snap [expr {$x0 + $w}]]
    set y1 [snap [expr {$y0 + $h}]]
    set band [ring_width]
    lassign [lmap value [list [expr {$x0 - $band}] [expr {$y0 - $band}] [expr {$x1 + $band}] [expr {$y1 + $band}]] {snap $value}] \
        ox0 oy0 ox1 oy1
    set sides [list [list $ox0 $oy0 $ox1 $y0] [list $ox0 $y1 $ox1 $oy1] [list $ox0 $y0 $x0 $y1] [list $x1 $y0 $ox1 $y1]]
    lassign [dict get {p {psubdiff psubdiffcont} n {nsubdiff nsubdiffcont}} $kind] diffusion contact
    foreach side $sides {
        rect $diffusion {*}$side
        rect locali {*}$side
        rect metal1 {*}$side
    }

    # Contacts
    # Rows centred across the band. Bottom and top rows keep their enclosure along the side from
    # the outer corners, licon.7 of tap and li.5 of li1 for licon, m1.5 of met1 for mcon. Left and
    # right rows keep the cut spacing from them.
    foreach {layer size space along} [list \
        $contact [rule licon.1] [rule licon.2] [expr {max([rule licon.7], [rule li.5])}] \
        mcon [rule ct.1] [rule ct.2] [expr {max([rule m1.5], [rule ct.4])}]] {
        set inset [down [expr {($band - $size) / 2.0}]]
        foreach y [list [expr {$oy0 + $inset}] [expr {$y1 + $inset}]] {
            foreach x [cut_row $size $space [expr {$ox0 + $along}] [expr {$ox1 - $along}]] {
                rect $layer $x $y [expr {$x + $size}] [expr {$y + $size}]
            }
        }
        set low [expr {$oy0 + $inset + $size + $space}]
        set high [expr {$oy1 - $inset - $size - $space}]
        foreach x [list [expr {$ox0 + $inset}] [expr {$x1 + $inset}]] {
            foreach y [cut_row $size $space $low $high] {
                rect $layer $x $y [expr {$x + $size}] [expr {$y + $size}]
            }
        }
    }

    # Well
    set outer [list $ox0 $oy0 $ox1 $oy1]
    set extent $outer
    if {$kind eq "n"} {
        set reach [rule difftap.10]
        set extent [lmap value [list [expr {$ox0 - $reach}] [expr {$oy0 - $reach}] [expr {$ox1 + $reach}] [expr {$oy1 + $reach}]] {snap $value}]
        rect nwell {*}$extent
    }

    return [dict create kind $kind inner [list $x0 $y0 $x1 $y1] outer $outer li1 $sides met1 $sides extent $extent]
}

# VIAS
# Pads by layer, lowest first: Magic layer, width rule and area rule.
proc imvt::via_pads {} {
    return [dict create li1 {locali li.1 li.6} met1 {metal1 m1.1 m1.6} met2 {metal2 m2.1 m2.6}]
}

# Cut between two neighbouring layers: its Magic layer, its size, the size Magic draws it at, and
# the enclosure rules of each pad as {long short}, long on one pair of opposite sides and short on
# the other. Magic draws via1 grown by via.4a, and writes the cut.
proc imvt::via_cut {pair} {
    return [dict get [dict create \
        li1/met1 [dict create layer mcon size [rule ct.1] drawn [rule ct.1] \
            li1 {ct.4 ct.4} met1 {m1.5 m1.4}] \
        met1/met2 [dict create layer via size [rule via.1a] drawn [expr {[rule via.1a] + 2 * [rule via.4a]}] \
            met1 {via.5a via.4a} met2 {m2.5 m2.4}]] $pair]
}

# Box of long by short centred on cx cy, long across x for orientation h and across y for v.
proc imvt::centred {cx cy long short orientation} {
    if {$orientation eq "v"} {
        lassign [list $short $long] long short
    }
    return [list [snap [expr {$cx - $long / 2.0}]] [snap [expr {$cy - $short / 2.0}]] \
        [snap [expr {$cx + $long / 2.0}]] [snap [expr {$cy + $short / 2.0}]]]
}

# A via stack centred on origin from one of li1, met1, met2 up to a higher one. Orientation h puts
# the larger enclosure of each pad on its left and right sides, v on its top and bottom.
proc imvt::via {from to {orientation h} {origin {0 0}}} {
    set pads [via_pads]
    set order [dict keys $pads]
    foreach parameter {from to} {
        if {![dict exists $pads [set $parameter]]} {
            fail $parameter "cannot draw a via $parameter '[set $parameter]' (li1, met1, met2)"
        }
    }
    if {$from eq $to} {
        fail to "cannot draw a via from $from to $to, the same layer"
    }
    set low [lsearch $order $from]
    set high [lsearch $order $to]
    if {$low > $high} {
        fail from "cannot draw a via from $from down to $to (give the lower layer first)"
    }
    if {$orientation ni {h v}} {
        fail orientation "unknown orientation '$orientation' (h: larger enclosure left and right, v: top and bottom)"
    }
    check_origin $origin
    lassign [lmap value $origin {snap $value}] cx cy
    set layers [lrange $order $low $high]
    set pairs {}
    foreach lower [lrange $layers 0 end-1] upper [lrange $layers 1 end] {
        lappend pairs $lower/$upper
    }

    # Pads
    # Each pad is its width rule wide at least and holds every cut it meets with its enclosures.
    # A pad below its area rule grows along its long direction. Sizes are whole pairs of grid steps,
    # so that the pad centres on the origin.
    set sizes [dict create]
    foreach layer $layers {
        set width [rule [lindex [dict get $pads $layer] 1]]
        dict set sizes $layer [list $width $width]
    }
    foreach pair $pairs {
        set cut [via_cut $pair]
        foreach layer [split $pair /] {
            lassign [dict get $cut $layer] long_rule short_rule
            lassign [dict get $sizes $layer] long short
            dict set sizes $layer [list [expr {max($long, [dict get $cut size] + 2 * [rule $long_rule])}] \
                [expr {max($short, [dict get $cut size] + 2 * [rule $short_rule])}]]
        }
    }
    set result [dict create from $from to $to orientation $orientation]
    set boxes {}
    foreach layer $layers {
        lassign [dict get $sizes $layer] long short
        set area [rule [lindex [dict get $pads $layer] 2]]
        if {$long * $short < $area - 1e-9} {
            set long [expr {$area / $short}]
        }
        set box [centred $cx $cy [expr {2 * [up [expr {$long / 2.0}]]}] [expr {2 * [up [expr {$short / 2.0}]]}] $orientation]
        rect [lindex [dict get $pads $layer] 0] {*}$box
        dict set result $layer $box
        lappend boxes $box
    }

    # Cuts
    foreach pair $pairs {
        set cut [via_cut $pair]
        set drawn [dict get $cut drawn]
        rect [dict get $cut layer] {*}[centred $cx $cy $drawn $drawn h]
        set box [centred $cx $cy [dict get $cut size] [dict get $cut size] h]
        dict set result [dict get $cut layer] $box
        lappend boxes $box
    }
    dict set result extent [bounds $boxes]
    return $result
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

# Poly contact on the contact track between the nfet and pfet regions.
proc imvt::input_contact {cx} {
    variable row
    set half [expr {[rule licon.1] / 2.0}]
    set cy [dict get $row contact_track]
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

# STACKS
# A stack is a row primitive: its origin is the left end of its diffusion and the bottom of the
# row, so that its gates, pads and bands take the template's heights.

# Distance between two boxes, corner to corner where they lie apart in both directions.
proc imvt::box_distance {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0.0, $bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max(0.0, $by0 - $ay1, $ay0 - $by1)}]
    return [expr {hypot($dx, $dy)}]
}

# Every pad keeps poly.2 from each poly shape of another net. Both lists hold {net box} pairs.
proc imvt::check_pads {pads polys} {
    foreach pad $pads {
        lassign $pad net box
        foreach poly $polys {
            lassign $poly other shape
            if {$other eq $net} {
                continue
            }
            set distance [box_distance $box $shape]
            if {$distance < [rule poly.2] - 1e-6} {
                fail pad "pad of $net at $box lies [format %.4f $distance] um from poly of $other at $shape,\
                    under poly.2 ([rule poly.2] um)"
            }
        }
    }
}

# The drawn devices of a stack, one per position from the output, after every refusal that the
# arguments can meet. Draws nothing, so tclsh can run it.
proc imvt::stack_of {polarity types w l chains} {
    if {$polarity ni {n p}} {
        fail polarity "unknown polarity '$polarity' (n, p)"
    }
    if {[catch {llength $types} count] || $count < 1} {
        fail types "a stack takes at least one device type, not '$types'"
    }
    if {![string is integer -strict $chains] || $chains < 1} {
        fail chains "chain count '$chains' must be a whole number of at least 1"
    }
    set entries {}
    foreach type $types {
        if {[catch {device_of $type $w $l} entry options]} {
            if {[lindex [dict get $options -errorcode] 1] eq "type"} {
                fail types [regsub {^imvt: type: } $entry {}]
            }
            return -options $options $entry
        }
        if {[dict get $entry polarity] ne $polarity} {
            fail types "$type is a [dict get $entry polarity]fet, in a stack of polarity $polarity"
        }

        # One finger is as wide as the row lets its type be, so drive comes from chains.
        set widest [finger_max $type]
        if {$w > $widest + 1e-6} {
            set edge [expr {[dict get $entry implant] eq "none" ? "gate_row_edge" : "implant_gate_row_edge"}]
            fail w "W $w is above $widest um, the widest $type finger of the row ($edge from the row edge)"
        }
        lappend entries $entry
    }
    return $entries
}

# Bottom and top of a diffusion of width w in a row whose bottom edge is at y0, on the nfet top
# or the pfet bottom, with its Magic diffusion and contact layers.
proc imvt::row_diffusion {polarity w y0} {
    variable row
    if {$polarity eq "n"} {
        set top [expr {$y0 + [dict get $row nfet_top]}]
        return [list [expr {$top - $w}] $top ndiff ndc]
    }
    set bottom [expr {$y0 + [dict get $row pfet_bottom]}]
    return [list $bottom [expr {$bottom + $w}] pdiff pdc]
}

# Space between neighbouring gates of one chain: room for both pads on the contact track, and
# lvtn.3b or hvtp.4 where the threshold changes, as the kit's Magic rules check them device to
# device.
proc imvt::series_gap {first second l} {
    variable row
    set gap [expr {max([rule poly.2], [dict get $row pad_pitch] - $l)}]
    if {[dict get $first implant] ne [dict get $second implant]} {
        set change [dict get {n lvtn.3b p hvtp.4} [dict get $first polarity]]
        set gap [expr {max($gap, [rule $change])}]
    }
    return [up $gap]
}

# A licon column centred in a source or drain of width w, with its li1.
proc imvt::contact_column {layer cx y0 w} {
    set licon [rule licon.1]
    set count [contact_count $w]
    set column [expr {(2 * $count - 1) * $licon}]
    set cy0 [down [expr {$y0 + ($w - $column) / 2.0}]]
    for {set k 0} {$k < $count} {incr k} {
        set cy [expr {$cy0 + 2 * $k * $licon}]
        rect $layer [expr {$cx - $licon / 2.0}] $cy [expr {$cx + $licon / 2.0}] [expr {$cy + $licon}]
    }
    set li [list [snap [expr {$cx - $licon / 2.0}]] [snap [expr {$cy0 - [rule li.5]}]] \
        [snap [expr {$cx + $licon / 2.0}]] [snap [expr {$cy0 + $column + [rule li.5]}]]]
    rect locali {*}$li
    return $li
}

# Threshold pieces over runs of neighbouring gates of one implant, lvtn.4b (hvtp.5) past the
# gates along the row and on the template's band edges across it.
proc imvt::band_pieces {gates y0} {
    variable row
    set runs {}
    foreach gate $gates {
        set implant [dict get $gate implant]
        if {[llength $runs] && [lindex $runs end 0] eq $implant} {
            lset runs end 2 [dict get $gate x1]
        } else {
            lappend runs [list $implant [dict get $gate x0] [dict get $gate x1]]
        }
    }
    set pieces {}
    foreach run $runs {
        lassign $run implant first last
        if {$implant eq "none"} {
            continue
        }
        lassign [dict get {lvtn {lvtn.4b lvtn.1a lvtn.2 lvtn.13} hvtp {hvtp.5 hvtp.1 hvtp.2 {}}} $implant] \
            enclosure width space area
        lassign [dict get $row ${implant}_band] low high
        set box [list [snap [expr {$first - [rule $enclosure]}]] [snap [expr {$y0 + $low}]] \
            [snap [expr {$last + [rule $enclosure]}]] [snap [expr {$y0 + $high}]]]
        lassign $box bx0 by0 bx1 by1
        if {$bx1 - $bx0 < [rule $width] - 1e-6} {
            fail band "[string toupper $implant] piece [format %.3f [expr {$bx1 - $bx0}]] um wide, under $width"
        }
        if {$area ne "" && ($bx1 - $bx0) * ($by1 - $by0) < [rule $area] - 1e-9} {
            fail band "[string toupper $implant] piece of [format %.4f [expr {($bx1 - $bx0) * ($by1 - $by0)}]] um2, under $area"
        }
        foreach piece $pieces {
            if {[lindex $piece 0] eq $implant && $bx0 - [lindex $piece 1 2] < [rule $space] - 1e-6} {
                fail band "[string toupper $implant] pieces [format %.3f [expr {$bx0 - [lindex $piece 1 2]}]] um apart, under $space"
            }
        }
        hint $implant {*}$box
        lappend pieces [list $implant $box]
    }
    return $pieces
}

# A stack of chains in parallel, each a series chain of one gate per type from the output to the
# rail. Even chains run from the output on the left, odd ones mirror them, so that neighbouring
# chains share an output or rail contact and the gates beside it take one pad between them.
proc imvt::stack {polarity types w l chains {origin {0 0}}} {
    variable row
    set entries [stack_of $polarity $types $w $l $chains]
    check_origin $origin
    lassign [lmap value $origin {snap $value}] x0 y0
    set count [llength $entries]

    lassign [row_diffusion $polarity $w $y0] bottom top diffusion contact

    # Gates from the left
    set lengths [terminal_lengths]
    set x [expr {$x0 + [dict get $lengths contacted]}]
    set gates {}
    set previous {}
    for {set chain 0} {$chain < $chains} {incr chain} {
        set positions [indices $entries]
        if {$chain % 2} {
            set positions [lreverse $positions]
        }
        foreach position $positions {
            set entry [lindex $entries $position]
            if {[llength $previous]} {
                if {[dict get $previous chain] == $chain} {
                    set x [expr {$x + [series_gap [lindex $entries [dict get $previous position]] $entry $l]}]
                } else {
                    set x [expr {$x + [dict get $lengths middle]}]
                }
            }
            set gate [dict create chain $chain position $position type [dict get $entry type] \
                implant [dict get $entry implant] layer [dict get $entry layer] \
                x0 [snap $x] x1 [snap [expr {$x + $l}]] \
                box [lmap value [list $x $bottom [expr {$x + $l}] $top] {snap $value}]]
            lappend gates $gate
            set previous $gate
            set x [expr {$x + $l}]
        }
    }
    set x1 [snap [expr {$x + [dict get $lengths contacted]}]]
    rect $diffusion $x0 $bottom $x1 $top

    # Pads
    # Gates of one position on either side of a shared contact take one pad between them.
    set groups {}
    foreach gate $gates index [indices $gates] {
        if {[llength $groups] && [dict get [lindex $gates [lindex $groups end end]] position] == [dict get $gate position]} {
            lset groups end end+1 $index
        } else {
            lappend groups [list $index]
        }
    }
    lassign [dict get $row pad_span] pad_low pad_high
    set pad_low [expr {$y0 + $pad_low}]
    set pad_high [expr {$y0 + $pad_high}]
    set track [expr {$y0 + [dict get $row contact_track]}]
    set half [expr {[rule licon.1] / 2.0}]
    set pad_half [expr {[dict get $row pad_width] / 2.0}]
    set pads {}
    set polys {}
    set cap [rule poly.8]
    tech unlock {*}[lsort -unique [lmap gate $gates {dict get $gate layer}]]
    foreach group $groups {
        set first [lindex $gates [lindex $group 0]]
        set last [lindex $gates [lindex $group end]]
        set position [dict get $first position]
        set cx [down [expr {([dict get $first x0] + [dict get $last x1]) / 2.0}]]
        foreach index $group {
            set gate [lindex $gates $index]
            set gx0 [dict get $gate x0]
            set gx1 [dict get $gate x1]
            rect [dict get $gate layer] $gx0 $bottom $gx1 $top
            if {$polarity eq "n"} {
                set column [list $gx0 [expr {$bottom - $cap}] $gx1 $pad_low]
            } else {
                set column [list $gx0 $pad_high $gx1 [expr {$top + $cap}]]
            }
            set column [lmap value $column {snap $value}]
            rect poly {*}$column
            lappend polys [list $position $column]
        }
        set poly [lmap value [list [expr {min($cx - $pad_half, [dict get $first x0])}] $pad_low \
            [expr {max($cx + $pad_half, [dict get $last x1])}] $pad_high] {snap $value}]
        rect poly {*}$poly
        rect pc [expr {$cx - $half}] [expr {$track - $half}] [expr {$cx + $half}] [expr {$track + $half}]
        set li [lmap value [list [expr {$cx - $half}] [expr {$track - $half - [rule li.5]}] \
            [expr {$cx + $half}] [expr {$track + $half + [rule li.5]}]] {snap $value}]
        rect locali {*}$li
        lappend pads [dict create position $position x [snap $cx] y [snap $track] poly $poly li $li]
        lappend polys [list $position $poly]
    }
    check_pads [lmap pad $pads {list [dict get $pad position] [dict get $pad poly]}] $polys

    # Contacts
    # Only the ends of each chain are contacted, the output on even ends counted from the left.
    set terminals {}
    set ends [list $x0]
    foreach gate [lrange $gates 0 end-1] next [lrange $gates 1 end] {
        if {[dict get $gate chain] != [dict get $next chain]} {
            lappend ends [dict get $gate x1]
        }
    }
    foreach start $ends index [indices $ends] {
        set cx [expr {$start + ($index == 0 ? [rule licon.5a] : [rule licon.11]) + $half}]
        set li [contact_column $contact $cx $bottom $w]
        lappend terminals [dict create net [expr {$index % 2 ? "rail" : "output"}] x [snap $cx] li $li]
    }
    set cx [expr {$x1 - [rule licon.5a] - $half}]
    set li [contact_column $contact $cx $bottom $w]
    lappend terminals [dict create net [expr {$chains % 2 ? "rail" : "output"}] x [snap $cx] li $li]

    # Bands
    set bands [band_pieces $gates $y0]
    set boxes [list [list $x0 $bottom $x1 $top] {*}[lmap entry $polys {lindex $entry 1}] \
        {*}[lmap band $bands {lindex $band 1}]]
    return [dict create polarity $polarity types [lmap entry $entries {dict get $entry type}] w $w l $l \
        chains $chains gates $gates pads $pads terminals $terminals bands $bands \
        diffusion [lmap value [list $x0 $bottom $x1 $top] {snap $value}] extent [bounds $boxes]]
}

# PARALLEL DEVICES
# Devices of one type on one diffusion, with gates whose left edges are given, so that they line
# up with the columns of a stack in the other region. Every source and drain is contacted, and
# the gates reach the contact track, where the stack's pads join them.
proc imvt::parallel {type w l lefts {origin {0 0}}} {
    variable row
    set entry [device_of $type $w $l]
    check_origin $origin
    lassign [lmap value $origin {snap $value}] x0 y0
    set polarity [dict get $entry polarity]
    set lengths [terminal_lengths]
    lassign [row_diffusion $polarity $w $y0] bottom top diffusion contact
    lassign [dict get $row pad_span] pad_low pad_high

    # Gates
    set gates {}
    set previous ""
    set first [expr {$x0 + [dict get $lengths contacted]}]
    foreach left $lefts {
        if {$previous eq "" && abs($left - $first) > 1e-6} {
            fail lefts "first gate at $left, where the diffusion from $x0 puts it at [snap $first]"
        }
        if {$previous ne "" && $left - $previous - $l < [dict get $lengths middle] - 1e-6} {
            fail lefts "gates at $previous and $left leave no contacted source or drain between them\
                (licon.11 on both sides of a licon, [snap [dict get $lengths middle]] um)"
        }
        lappend gates [dict create type [dict get $entry type] implant [dict get $entry implant] \
            x0 [snap $left] x1 [snap [expr {$left + $l}]] \
            box [lmap value [list $left $bottom [expr {$left + $l}] $top] {snap $value}]]
        set previous $left
    }
    set x1 [snap [expr {$previous + $l + [dict get $lengths contacted]}]]
    rect $diffusion $x0 $bottom $x1 $top
    tech unlock [dict get $entry layer]
    set cap [rule poly.8]
    foreach gate $gates {
        rect [dict get $entry layer] [dict get $gate x0] $bottom [dict get $gate x1] $top
        if {$polarity eq "n"} {
            rect poly [dict get $gate x0] [expr {$bottom - $cap}] [dict get $gate x1] [expr {$y0 + $pad_high}]
        } else {
            rect poly [dict get $gate x0] [expr {$y0 + $pad_low}] [dict get $gate x1] [expr {$top + $cap}]
        }
    }

    # Contacts, each centred between its gates
    set half [expr {[rule licon.1] / 2.0}]
    set edges [list [expr {$x0 + [rule licon.5a] - [rule licon.11]}]]
    foreach gate $gates {
        lappend edges [dict get $gate x0] [dict get $gate x1]
    }
    lappend edges [expr {$x1 - [rule licon.5a] + [rule licon.11]}]
    set terminals {}
    foreach {left right} $edges {
        set cx [down [expr {($left + $right) / 2.0}]]
        lappend terminals [dict create x $cx li [contact_column $contact $cx $bottom $w]]
    }

    set bands [band_pieces $gates $y0]
    return [dict create type [dict get $entry type] polarity $polarity w $w l $l gates $gates \
        terminals $terminals bands $bands diffusion [lmap value [list $x0 $bottom $x1 $top] {snap $value}]]
}

# BAND EDGES
# A threshold piece that ends closer than lvtn.2 (hvtp.2) to a side edge of a row cell is drawn
# to the edge, so that any neighbour abuts it. It must not reach a gate of another type on the way.
proc imvt::band_edges {width bands gates} {
    set result {}
    foreach band $bands {
        lassign $band implant box
        lassign $box x0 y0 x1 y1
        set space [dict get {lvtn lvtn.2 hvtp hvtp.2} $implant]
        set how "at"
        if {$x0 > 1e-6 && $x0 < [rule $space] - 1e-6} {
            set x0 0.0
            set how "drawn to the side edge ($space) at"
        }
        if {$width - $x1 > 1e-6 && $width - $x1 < [rule $space] - 1e-6} {
            set x1 $width
            set how "drawn to the side edge ($space) at"
        }
        set grown [lmap value [list $x0 $y0 $x1 $y1] {snap $value}]
        foreach gate $gates {
            if {[dict get $gate implant] eq $implant} {
                continue
            }
            lassign [dict get $gate box] gx0 gy0 gx1 gy1
            if {$gx0 < $x1 - 1e-6 && $gx1 > $x0 + 1e-6 && $gy0 < $y1 - 1e-6 && $gy1 > $y0 + 1e-6} {
                fail band "[string toupper $implant] piece $how $grown covers the [dict get $gate type] gate\
                    at [dict get $gate box]"
            }
        }
        if {$grown ne $box} {
            hint $implant {*}$grown
        }
        lappend result [list $implant $grown]
    }
    return $result
}

# PIN ACCESS
# Each input's li1 piece on the contact track grows sideways to hold an mcon landing on the
# nearest li1 track crossing that keeps li.3 from every other piece, the keepouts included.
proc imvt::pin_pieces {pieces keepouts width} {
    variable row
    lassign [dict get $row li_track_x] start pitch
    set half [expr {[rule ct.1] / 2.0}]
    set result {}
    foreach piece $pieces index [indices $pieces] {
        lassign $piece x0 y0 x1 y1
        set centre [expr {($x0 + $x1) / 2.0}]
        set others [concat $keepouts [lreplace $pieces $index $index] $result]
        set tracks {}
        for {set x $start} {$x < $width} {set x [expr {$x + $pitch}]} {
            lappend tracks [list [expr {abs($x - $centre)}] $x]
        }
        set chosen ""
        foreach track [lsort -real -index 0 $tracks] {
            set x [lindex $track 1]
            set grown [lmap value [list [expr {min($x0, $x - $half)}] $y0 [expr {max($x1, $x + $half)}] $y1] {snap $value}]
            set clear 1
            foreach other $others {
                if {[box_distance $grown $other] < [rule li.3] - 1e-6} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                set chosen $grown
                break
            }
        }
        if {$chosen eq ""} {
            fail pin "the li1 piece at $piece reaches no li1 track crossing with li.3 ([rule li.3] um) to its neighbours"
        }
        rect locali {*}$chosen
        lappend result $chosen
    }
    return $result
}

# MET1 BARS
# A met1 bar on a row of mcons at y, from the leftmost to the rightmost x, long enough for m1.6.
proc imvt::mcon_bar {xs y} {
    set half [expr {[rule ct.1] / 2.0}]
    set height [expr {[rule ct.1] + 2 * [rule m1.4]}]
    set left [expr {[::tcl::mathfunc::min {*}$xs] - $half - [rule m1.5]}]
    set right [expr {[::tcl::mathfunc::max {*}$xs] + $half + [rule m1.5]}]
    set short [expr {[rule m1.6] / $height - ($right - $left)}]
    if {$short > 0} {
        set grow [up [expr {$short / 2.0}]]
        set left [expr {$left - $grow}]
        set right [expr {$right + $grow}]
    }
    foreach x $xs {
        rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set bar [lmap value [list $left [expr {$y - $height / 2.0}] $right [expr {$y + $height / 2.0}]] {snap $value}]
    rect metal1 {*}$bar
    return $bar
}

# SPLIT COLUMNS
# A gate whose column carries another net in the other region cannot take its pad between the
# two end caps, so its poly jogs along the row, poly.4 clear of its own diffusion, to a pad at x,
# where the other region has a source or drain contact. others lists the cell's poly of other
# nets as {net box} pairs, and the pad and the jog keep poly.2 from each.
proc imvt::jog_pad {polarity gate x net others {origin {0 0}}} {
    variable row
    if {$polarity ni {n p}} {
        fail polarity "unknown polarity '$polarity' (n, p)"
    }
    if {![on_grid $x]} {
        fail x "pad x '$x' is not a number on the [set imvt::grid] um grid"
    }
    check_origin $origin
    lassign [lmap value $origin {snap $value}] - y0
    lassign $gate gx0 gy0 gx1 gy1
    lassign [dict get $row pad_span] pad_low pad_high
    set pad_low [expr {$y0 + $pad_low}]
    set pad_high [expr {$y0 + $pad_high}]
    set track [expr {$y0 + [dict get $row contact_track]}]
    set width [rule poly.1a]
    if {$polarity eq "n"} {
        set low [expr {$y0 + [dict get $row nfet_top] + [rule poly.4]}]
        set high [expr {$low + $width}]
        set column [list $gx0 $gy1 $gx1 $high]
        set pad_box [list [expr {$x - [dict get $row pad_width] / 2.0}] $low [expr {$x + [dict get $row pad_width] / 2.0}] $pad_high]
    } else {
        set high [expr {$y0 + [dict get $row pfet_bottom] - [rule poly.4]}]
        set low [expr {$high - $width}]
        set column [list $gx0 $low $gx1 $gy0]
        set pad_box [list [expr {$x - [dict get $row pad_width] / 2.0}] $pad_low [expr {$x + [dict get $row pad_width] / 2.0}] $high]
    }
    set jog [list [expr {min($gx0, [lindex $pad_box 0])}] $low [expr {max($gx1, [lindex $pad_box 2])}] $high]
    set shapes {}
    foreach box [list $column $jog $pad_box] {
        set box [lmap value $box {snap $value}]
        lappend shapes [list $net $box]
    }
    check_pads $shapes $others

    foreach shape $shapes {
        rect poly {*}[lindex $shape 1]
    }
    set half [expr {[rule licon.1] / 2.0}]
    rect pc [expr {$x - $half}] [expr {$track - $half}] [expr {$x + $half}] [expr {$track + $half}]
    set li [lmap value [list [expr {$x - $half}] [expr {$track - $half - [rule li.5]}] \
        [expr {$x + $half}] [expr {$track + $half + [rule li.5]}]] {snap $value}]
    rect locali {*}$li
    return [dict create x [snap $x] y [snap $track] poly [lindex $shapes 2 1] jog [lindex $shapes 1 1] li $li]
}
