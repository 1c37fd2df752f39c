# Sourced after magic/imvt.tcl and sweep/sweep.tcl. Each procedure draws one point of the
# primitive sweep into the edit cell and returns the shapes of its ports.

namespace eval imvt::point {}

# TAP COLUMN
# A tap of the kind that ties a device's body, at least as long as the row's taps, so that its
# area meets psd.10b and nsd.10b.
proc imvt::point::tap_column {polarity x y0 y1} {
    variable ::imvt::row
    set licon [::imvt::rule licon.1]
    lassign [dict get $row ptap_span] low high
    set reach [expr {max(0.0, ($high - $low - ($y1 - $y0)) / 2.0)}]
    set y0 [::imvt::down [expr {$y0 - $reach}]]
    set y1 [::imvt::up [expr {$y1 + $reach}]]
    set diffusion [expr {$polarity eq "n" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$polarity eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    ::imvt::rect $diffusion $x $y0 [expr {$x + $licon}] $y1

    set pitch [expr {2 * $licon}]
    set count [expr {int(floor(($y1 - $y0 - 2 * [::imvt::rule licon.7] + $licon) / $pitch + 1e-6))}]
    set cy0 [::imvt::down [expr {($y0 + $y1 - ($count * $pitch - $licon)) / 2.0}]]
    for {set index 0} {$index < $count} {incr index} {
        set cy [expr {$cy0 + $index * $pitch}]
        ::imvt::rect $contact $x $cy [expr {$x + $licon}] [expr {$cy + $licon}]
    }
    set li [list $x [::imvt::snap [expr {$cy0 - [::imvt::rule li.5]}]] [::imvt::snap [expr {$x + $licon}]] \
        [::imvt::snap [expr {$cy0 + $count * $pitch - $licon + [::imvt::rule li.5]}]]]
    ::imvt::rect locali {*}$li
    return [dict create diffusion [list $x $y0 [expr {$x + $licon}] $y1] li $li]
}

# FET
# The device with its neighbours on open sides, one poly bar joining every gate to a contact
# right of the diffusion, sources down to a bar below and drains up to a bar above. tie column
# draws a tap column on the left for the body, and tie none leaves the body to a ring around.
proc imvt::point::fet {type w l nf share {tie column} {origin {0 0}}} {
    lassign $origin ox oy
    set lengths [::imvt::terminal_lengths]
    set neighbour [::imvt::snap [expr {[dict get $lengths contacted] + $l + [dict get $lengths open]}]]
    set open_left [expr {$share in {left both}}]
    set x [expr {$ox + ($open_left ? $neighbour : 0.0)}]

    # DEVICES
    set fets {}
    if {$open_left} {
        lappend fets [::imvt::fet $type $w $l 1 right [list $ox $oy]]
    }
    set device [::imvt::fet $type $w $l $nf $share [list $x $oy]]
    lappend fets $device
    if {$share in {right both}} {
        lappend fets [::imvt::fet $type $w $l 1 left [list [lindex [dict get $device diffusion] 2] $oy]]
    }
    set polarity [dict get $device polarity]
    set x0 [lindex [dict get [lindex $fets 0] diffusion] 0]
    set x1 [lindex [dict get [lindex $fets end] diffusion] 2]
    set y0 $oy
    set y1 [expr {$oy + $w}]

    # Terminals from the left, each physical one once
    set terminals {}
    set gates {}
    foreach fet $fets index [::imvt::indices $fets] {
        set own [dict get $fet terminals]
        if {$index > 0} {
            set own [lrange $own 1 end]
        }
        lappend terminals {*}$own
        lappend gates {*}[dict get $fet gates]
    }
    set nets [::sweep::terminals $nf $share]
    if {[llength $nets] != [llength $terminals]} {
        ::imvt::fail share "[llength $terminals] terminals drawn where the sweep names [llength $nets]"
    }

    # GATE BAR AND CONTACT
    set licon [::imvt::rule licon.1]
    set half [expr {$licon / 2.0}]
    set cap [::imvt::rule poly.8]
    set pcx [expr {$x1 + [::imvt::rule licon.14] + $half}]
    set pcy [expr {$y1 + $cap + $half + [::imvt::rule licon.8a]}]
    set bar_top [expr {$pcy + $half + [::imvt::rule licon.8a]}]
    ::imvt::rect poly [lindex $gates 0 0] [expr {$y1 + $cap}] [expr {$pcx + $half + [::imvt::rule licon.8]}] $bar_top
    ::imvt::rect pc [expr {$pcx - $half}] [expr {$pcy - $half}] [expr {$pcx + $half}] [expr {$pcy + $half}]
    set gate_li [list [::imvt::snap [expr {$pcx - $half}]] [::imvt::snap [expr {$pcy - $half - [::imvt::rule li.5]}]] \
        [::imvt::snap [expr {$pcx + $half}]] [::imvt::snap [expr {$pcy + $half + [::imvt::rule li.5]}]]]
    ::imvt::rect locali {*}$gate_li
    set shapes [dict create G [list locali $gate_li input signal]]

    # SOURCES DOWN, DRAINS UP
    set strap [::imvt::rule li.1]
    set bars [dict create \
        S [expr {$y0 - $cap - [::imvt::rule li.3] - $strap}] \
        D [expr {$bar_top + [::imvt::rule li.3]}]]
    foreach net {S D} {
        set pieces {}
        foreach terminal $terminals name $nets {
            if {$name eq $net} {
                lappend pieces [dict get $terminal li]
            }
        }
        set bar [li_bar $pieces [dict get $bars $net] [expr {$net eq "S"}]]
        dict set shapes $net [list locali $bar inout signal]
    }
    set bounds [list $x0 $y0 [::imvt::snap [expr {$pcx + $half + [::imvt::rule licon.8]}]] $y1]

    # BODY TIE
    if {$tie eq "column"} {
        set tap_x [expr {$x0 - [::imvt::rule difftap.3] - $licon}]
        set tap [tap_column $polarity $tap_x $y0 $y1]
        set use [expr {$polarity eq "n" ? "ground" : "power"}]
        dict set shapes B [list locali [dict get $tap li] inout $use]
        if {$polarity eq "p"} {
            set grow [::imvt::rule difftap.8]
            lassign [dict get $tap diffusion] - tap_bottom - tap_top
            set bottom [expr {min($y0, $tap_bottom) - $grow}]
            set top [expr {max($y1, $tap_top) + $grow}]
            set top [expr {max($top, $bottom + [::imvt::rule nwell.1])}]
            ::imvt::rect nwell [expr {$tap_x - $grow}] $bottom [expr {$x1 + $grow}] $top
        }
    } elseif {$tie ne "none"} {
        ::imvt::fail tie "tie '$tie' is neither column nor none"
    }
    return [dict create shapes $shapes diffusion [list $x0 $y0 $x1 $y1] gate [list [::imvt::snap $pcx] [::imvt::snap $pcy]] \
        polarity $polarity bounds $bounds]
}

# Witness devices give the device-less primitives something for lvs to match: the via carries a
# witness's gate to the top layer, and a ring ties a witness's body.
proc imvt::point::witness {polarity tie origin} {
    lassign [dict get $::sweep::witness $polarity] type w l
    return [fet $type $w $l 1 none $tie $origin]
}

# VIA
# The stack beside a witness nfet, whose gate li1 reaches the stack's lowest pad. A stack from
# met1 gets its li1 to met1 step from imvt::via at the gate contact, upright so that its li1 pad
# stays within the gate's li1.
proc imvt::point::via {from to orientation} {
    set witness [witness n column {0 0}]
    set shapes [dict get $witness shapes]
    lassign [dict get $witness gate] gx gy
    set pitch [expr {2 * [dict get $::imvt::row site_width]}]
    set x [::imvt::snap [expr {$gx + $pitch}]]
    set via [::imvt::via $from $to $orientation [list $x $gy]]
    if {$from eq "li1"} {
        set pad [dict get $via li1]
        ::imvt::rect locali [lindex [dict get $shapes G] 1 0] [lindex $pad 1] [lindex $pad 2] [lindex $pad 3]
    } elseif {$from eq "met1"} {
        set step [::imvt::via li1 met1 v [list $gx $gy]]
        set pad [dict get $via met1]
        set landing [dict get $step met1]
        ::imvt::rect metal1 [lindex $landing 0] [expr {max([lindex $pad 1], [lindex $landing 1])}] \
            [lindex $pad 2] [expr {min([lindex $pad 3], [lindex $landing 3])}]
    }
    set layer [lindex [dict get [::imvt::via_pads] $to] 0]
    dict unset shapes G
    dict set shapes A [list $layer [dict get $via $to] inout signal]
    return $shapes
}

# GUARD RING
# The ring around an empty opening, with a witness right of it whose body the ring ties. The
# witness of an n ring sits in an nwell that joins the ring's.
proc imvt::point::guardring {kind w h} {
    set ring [::imvt::guardring $kind $w $h {0 0}]
    lassign [dict get $ring outer] - oy0 ox1 -
    set polarity [expr {$kind eq "n" ? "p" : "n"}]
    set gap [expr {2 * [dict get $::imvt::row site_width]}]
    set witness [witness $polarity none [list [::imvt::snap [expr {$ox1 + $gap}]] [::imvt::snap [expr {$oy0 + $gap}]]]]
    if {$kind eq "n"} {
        set grow [::imvt::rule difftap.8]
        lassign [dict get $ring extent] ex0 ey0 ex1 ey1
        lassign [dict get $witness diffusion] dx0 dy0 dx1 dy1
        ::imvt::rect nwell $ex0 $ey0 [expr {$dx1 + $grow}] [expr {max($ey1, $dy1 + $grow)}]
    }
    set port [expr {$kind eq "n" ? "VPWR" : "VGND"}]
    set use [expr {$kind eq "n" ? "power" : "ground"}]
    set shapes [dict get $witness shapes]
    dict set shapes $port [list metal1 [lindex [dict get $ring met1] 0] inout $use]
    return $shapes
}

# CELL BOUNDARY
# Magic writes areaid.standardc over a special_nfet_01v8 only inside the cell's FIXED_BBOX, so
# every point gets one around all that it holds.
proc imvt::point::boundary {} {
    select top cell
    lassign [tech lambda] numerator denominator
    set values [lmap value [box values] {
        expr {$value * $::imvt::lambda * double($numerator) / $denominator}
    }]
    property FIXED_BBOX [join [lmap value $values {::imvt::lambda $value}]]
    select clear
}


# LI1 BARS
# An li1 bar of li.1 from y low under or over li1 pieces, each joined to it by a strap, which
# runs down from a piece when down is true and up otherwise.
proc imvt::point::li_bar {pieces low down} {
    set strap [::imvt::rule li.1]
    set edges {}
    foreach piece $pieces {
        lassign $piece left bottom right top
        if {$down} {
            ::imvt::rect locali $left $low $right $top
        } else {
            ::imvt::rect locali $left $bottom $right [expr {$low + $strap}]
        }
        lappend edges $left $right
    }
    set bar [list [::tcl::mathfunc::min {*}$edges] [::imvt::snap $low] \
        [::tcl::mathfunc::max {*}$edges] [::imvt::snap [expr {$low + $strap}]]]
    ::imvt::rect locali {*}$bar
    return $bar
}

# STACK
# The stack with a tap column on the left. Output contacts join on a met1 bar across the
# diffusion, rail contacts run away from the contact track to an li1 bar, and each position's
# pads reach a met1 bar of their own beyond the track through li1 stubs.
proc imvt::point::stack {polarity types w l chains} {
    set licon [::imvt::rule licon.1]
    set x0 [::imvt::snap [expr {[::imvt::rule difftap.3] + $licon}]]
    set stack [::imvt::stack $polarity $types $w $l $chains [list $x0 0]]
    lassign [dict get $stack diffusion] - y0 x1 y1
    set away [expr {$polarity eq "n" ? -1 : 1}]
    set cap [::imvt::rule poly.8]
    set strap [::imvt::rule li.1]
    set shapes [dict create]

    # OUTPUT
    set xs {}
    foreach terminal [dict get $stack terminals] {
        if {[dict get $terminal net] eq "output"} {
            lappend xs [dict get $terminal x]
            lassign [dict get $terminal li] - low - high
        }
    }
    set y [::imvt::down [expr {($low + $high) / 2.0}]]
    dict set shapes D [list metal1 [::imvt::mcon_bar $xs $y] inout signal]

    # RAIL
    set far [expr {$polarity eq "n" ? $y0 - $cap - [::imvt::rule li.3] - $strap : $y1 + $cap + [::imvt::rule li.3]}]
    set pieces {}
    foreach terminal [dict get $stack terminals] {
        if {[dict get $terminal net] eq "rail"} {
            lappend pieces [dict get $terminal li]
        }
    }
    dict set shapes S [list locali [li_bar $pieces $far [expr {$polarity eq "n"}]] inout signal]

    # INPUTS
    set pitch [expr {[::imvt::rule ct.1] + 2 * [::imvt::rule m1.4] + [::imvt::rule m1.2]}]
    set count [llength [dict get $stack types]]
    for {set position 0} {$position < $count} {incr position} {
        set y [::imvt::snap [expr {[dict get $::imvt::row contact_track] - $away * (($position + 1) * $pitch + $strap)}]]
        set xs {}
        foreach pad [dict get $stack pads] {
            if {[dict get $pad position] != $position} {
                continue
            }
            lassign [dict get $pad li] left bottom right top
            ::imvt::rect locali $left [expr {min($bottom, $y - $strap / 2.0)}] $right [expr {max($top, $y + $strap / 2.0)}]
            lappend xs [dict get $pad x]
        }
        dict set shapes G[expr {$position + 1}] [list metal1 [::imvt::mcon_bar $xs $y] input signal]
    }

    # BODY TIE
    set tap_x [expr {$x0 - [::imvt::rule difftap.3] - $licon}]
    set tap [tap_column $polarity $tap_x $y0 $y1]
    dict set shapes B [list locali [dict get $tap li] inout [expr {$polarity eq "n" ? "ground" : "power"}]]
    if {$polarity eq "p"} {
        set grow [::imvt::rule difftap.8]
        lassign [dict get $tap diffusion] - tap_bottom - tap_top
        lassign [dict get $::imvt::row hvtp_band] band_low band_high
        set bottom [expr {min($y0, $tap_bottom) - $grow}]
        set top [expr {max($y1, $tap_top, $band_high) + $grow}]
        ::imvt::rect nwell [expr {$tap_x - $grow}] [expr {min($bottom, $band_low)}] [expr {$x1 + $grow}] $top
    }
    return $shapes
}
