# Draws the sweep's demonstration cell from its exported netlist into IMVT_BUILD/sweep/LIST, with
# its LEF and a note of what set its width.

namespace eval demo {}

proc demo::nand3 {cell netlist} {
    variable ::imvt::row
    set devices [dict get $netlist devices]
    set ports [dict get $netlist ports]
    set stack [::imvt::netlist::stack $cell $devices n Y VGND $ports]
    set pull_up [::imvt::netlist::chains $cell $devices p Y VPWR $ports]
    set l [dict get $stack l]
    set half [expr {[::imvt::rule li.1] / 2.0}]
    set lengths [::imvt::terminal_lengths]

    # Pull-up devices in the order of the stack's gates
    set pfets {}
    foreach gate [dict get $stack gates] {
        set found {}
        foreach chain $pull_up {
            if {[llength $chain] == 1 && [dict get [lindex $chain 0] gate] eq $gate} {
                set found [lindex $chain 0]
            }
        }
        if {$found eq ""} {
            error "$cell: no pfet from Y to VPWR has gate $gate"
        }
        lappend pfets $found
    }
    if {[llength $pull_up] != [llength $pfets]} {
        error "$cell: [llength $pull_up] pfet chains from Y to VPWR where the stack has [llength $pfets] gates"
    }
    foreach key {type w l} {
        if {[llength [lsort -unique [lmap pfet $pfets {dict get $pfet $key}]]] != 1} {
            error "$cell: the parallel pfets differ in $key"
        }
    }
    set pfet [lindex $pfets 0]

    # Left end
    # The output's li1 crosses the contact track on the first li1 track, li.3 clear of the first
    # pad, and no closer to the side edge than diff_side_edge lets the diffusion come.
    set track [lindex [dict get $row li_track_x] 0]
    set reach [expr {[dict get $lengths contacted] + $l / 2.0 - [::imvt::rule licon.1] / 2.0}]
    set x0 [::imvt::up [expr {max([dict get $row diff_side_edge], $track + $half + [::imvt::rule li.3] - $reach)}]]

    # DEVICES
    set types [lmap type [dict get $stack types] {::imvt::netlist::drawing_type $cell $type [dict get $stack w]}]
    set nfets [::imvt::stack n $types [dict get $stack w] $l [dict get $stack chains] [list $x0 0]]
    set lefts [lmap gate [dict get $nfets gates] {dict get $gate x0}]
    set drawn [::imvt::netlist::drawing_type $cell [dict get $pfet type] [dict get $pfet w]]
    set pfets_drawn [::imvt::parallel $drawn [dict get $pfet w] [dict get $pfet l] $lefts [list $x0 0]]
    set right [expr {max([lindex [dict get $nfets diffusion] 2], [lindex [dict get $pfets_drawn diffusion] 2])}]
    set site [dict get $row site_width]
    set width [::imvt::snap [expr {ceil(($right + [dict get $row diff_side_edge]) / $site - 1e-6) * $site}]]

    # Full-width bands only where every device of a polarity shares its type
    set implants {}
    foreach group [list [dict get $nfets types] [list [dict get $pfets_drawn type]]] {
        set kinds [lsort -unique [lmap type $group {dict get $::imvt::device $type implant}]]
        if {[llength $kinds] == 1 && $kinds ne "none"} {
            lappend implants $kinds
        }
    }
    ::imvt::frame $width $implants logic
    set gates [concat [dict get $nfets gates] [dict get $pfets_drawn gates]]
    ::imvt::band_edges $width [concat [dict get $nfets bands] [dict get $pfets_drawn bands]] $gates
    foreach fet [list $nfets $pfets_drawn] {
        ::imvt::check_gate_sides $cell [dict create gates [lmap gate [dict get $fet gates] {
            list [dict get $gate x0] [dict get $gate x1]}]] $width
    }

    # Pads against the pull-up's columns
    set pad_nets [lmap pad [dict get $nfets pads] {list [lindex [dict get $stack gates] [dict get $pad position]] [dict get $pad poly]}]
    lassign [dict get $row pad_span] pad_low pad_high
    set columns {}
    foreach gate [dict get $pfets_drawn gates] net [dict get $stack gates] {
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
    foreach terminal [dict get $pfets_drawn terminals] index [::imvt::indices [dict get $pfets_drawn terminals]] {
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
    return [dict create sites [expr {round($width / $site)}] width $width left $x0 \
        right [::imvt::snap $right] span [::imvt::snap [expr {$right + [dict get $row diff_side_edge]}]] \
        pitches $pitches strap $strap]
}

proc main {} {
    global env
    foreach name {IMVT_SWEEP_LIST IMVT_BUILD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    source sweep/setup.tcl
    source magic/netlist.tcl
    set cell [dict get $::sweep::demo name]
    set folder [file normalize [file join $env(IMVT_BUILD) sweep $env(IMVT_SWEEP_LIST)]]
    set netlist [::imvt::netlist::read [file join $folder netlist $cell.spice] $cell]

    set scratch [file join $folder tmp_demo]
    file delete -force $scratch
    file mkdir $scratch [file join $folder gds] [file join $folder lef]
    set top [pwd]
    cd $scratch
    load $cell -silent
    set figures [demo::nand3 $cell $netlist]
    ::imvt::write_hints
    gds write $cell.gds
    lef write $cell.lef
    cd $top
    foreach {kind ext} {gds gds lef lef} {
        file rename -force [file join $scratch $cell.$ext] [file join $folder $kind $cell.$ext]
    }
    file delete -force $scratch
    ::sweep::write [file join $folder demo.txt] "$figures\n"
}

# Magic's quit ends the process with status 0 before any later exit, so an error leaves by exit.
if {[catch main message]} {
    puts stderr "demo.tcl: $message"
    exit 1
}
quit -noprompt
