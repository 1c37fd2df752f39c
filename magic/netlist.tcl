# Sourced after tech/template.tcl. Reads the netlist that xschem exports for one cell, which is
# the only place where a device's type, W, L and finger count are written.

namespace eval imvt::netlist {}

# READING
# Returns a dict of ports and devices. Each device holds its name, nets, kit type, finger
# width, L and finger count (nf times m). Anything but a comment, the subcircuit frame or a
# device line is an error.
proc imvt::netlist::read {path cell} {
    if {![file isfile $path]} {
        error "no netlist $path for $cell"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set ports {}
    set devices {}
    set state outside
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {$state eq "outside" && [regexp {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            if {$name ne $cell} {
                error "$path: .subckt $name, not $cell"
            }
            set state inside
        } elseif {$state eq "inside" && [string equal -nocase $line .ends]} {
            set state closed
        } elseif {$state eq "inside" && [regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line \
                -> name drain gate source bulk model rest]} {
            lappend devices [device $path $line $name [list $drain $gate $source $bulk] $model $rest]
        } elseif {$state eq "closed" && [regexp {^\.subckt\s} $line]} {
            error "$path: a second .subckt"
        } else {
            error "$path: unparsed line '$line'"
        }
    }
    if {$state eq "outside"} {
        error "$path: no .subckt $cell"
    }
    if {$state ne "closed"} {
        error "$path: no .ends"
    }
    return [dict create ports $ports devices $devices]
}

proc imvt::netlist::device {path line name nets model rest} {
    set type [regsub {^sky130_fd_pr__} $model {}]
    if {$type eq $model || ![dict exists $::imvt::device $type]} {
        error "$path: $name: model $model is not a device of the template"
    }

    set parameters {}
    set pattern {(\w+)=('[^']*'|\S+)}
    foreach {- key value} [regexp -all -inline $pattern $rest] {
        dict set parameters [string tolower $key] $value
    }
    if {[string trim [regsub -all $pattern $rest {}]] ne ""} {
        error "$path: unparsed parameters in '$line'"
    }

    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$path: $name has no [string toupper $key]"
        }
        if {![string is double -strict [dict get $parameters $key]] || [dict get $parameters $key] <= 0} {
            error "$path: $name: [string toupper $key] is '[dict get $parameters $key]', not a length in um"
        }
    }
    foreach key {nf m mult} {
        if {![dict exists $parameters $key]} {
            dict set parameters $key 1
        }
        if {![string is integer -strict [dict get $parameters $key]] || [dict get $parameters $key] < 1} {
            error "$path: $name: $key is '[dict get $parameters $key]', not a whole number of at least 1"
        }
    }

    # xschem writes both mult and m. Only m multiplies in the simulator and in lvs, so a mult that
    # differs would be read one way by the builder and another by the checks.
    if {[dict get $parameters mult] != [dict get $parameters m]} {
        error "$path: $name: mult [dict get $parameters mult] differs from m [dict get $parameters m]"
    }

    set nf [dict get $parameters nf]
    set finger [expr {[dict get $parameters w] / $nf}]
    if {abs([::imvt::snap $finger] - $finger) > 1e-6} {
        error "$path: $name: finger width $finger um (W over nf) is off the $::imvt::grid um grid"
    }
    lassign $nets drain gate source bulk
    return [dict create name $name drain $drain gate $gate source $source bulk $bulk type $type \
        w [::imvt::snap $finger] l [::imvt::snap [dict get $parameters l]] \
        fingers [expr {$nf * [dict get $parameters m]}]]
}

# DEVICES OF ONE POLARITY
# A cell whose devices of one polarity all share type, finger width and L, as one device of many
# fingers. The result also names the type that imvt::fet draws, which is nfet_01v8 for a
# special_nfet_01v8.
proc imvt::netlist::fingers {cell devices polarity} {
    set first {}
    set count 0
    foreach device $devices {
        if {[dict get $::imvt::device [dict get $device type] polarity] ne $polarity} {
            continue
        }
        if {$first eq ""} {
            set first $device
        }
        foreach key {type w l} {
            if {[dict get $device $key] ne [dict get $first $key]} {
                error "$cell: [dict get $device name] has $key [dict get $device $key] where\
                    [dict get $first name] has [dict get $first $key], and the builder draws one\
                    ${polarity}fet of equal fingers"
            }
        }
        incr count [dict get $device fingers]
    }
    if {$first eq ""} {
        error "$cell: the netlist has no ${polarity}fet"
    }
    set type [dict get $first type]
    set w [dict get $first w]
    return [dict create type $type draw [drawing_type $cell $type $w] w $w l [dict get $first l] nf $count]
}

# The schematic must name the kit device that the layout extracts as, so a type and a width that
# disagree on the special_nfet_01v8 rule are refused here instead of at lvs.
proc imvt::netlist::drawing_type {cell type w} {
    if {$type eq "special_nfet_01v8"} {
        if {[::imvt::drawn_type nfet_01v8 $w] ne $type} {
            error "$cell: special_nfet_01v8 at W $w, where the kit draws nfet_01v8\
                (special_nfet_01v8 only below [dict get $::imvt::device nfet_01v8 wmin] um)"
        }
        return nfet_01v8
    }
    if {[::imvt::drawn_type $type $w] ne $type} {
        error "$cell: $type at W $w is below its model floor\
            ([dict get $::imvt::device $type wmin] um), so the schematic must name\
            [::imvt::drawn_type $type $w]"
    }
    return $type
}

# SERIES CHAINS
# Devices of one polarity as chains from the net output to the net rail, each ordered from the
# output and the chains ordered by the name of the device at their output end. Drain and source
# are one unordered pair. No port can be an inner node of a chain, so the ports are always given
# (those of imvt::netlist::read). A device read from an extracted netlist has no finger count and
# counts as one finger.
proc imvt::netlist::chains {cell devices polarity output rail ports} {
    if {$output eq $rail} {
        error "$cell: the output and the rail are both $output"
    }

    # Nets of every device
    set terminals [dict create]
    set controls [dict create]
    set members {}
    set starts {}
    set index 0
    foreach device $devices {
        set name [dict get $device name]
        foreach role {gate bulk} {
            set net [dict get $device $role]
            if {![dict exists $controls $net]} {
                dict set controls $net "the $role of $name"
            }
        }
        dict lappend terminals [dict get $device drain] $index
        dict lappend terminals [dict get $device source] $index
        if {[dict get $::imvt::device [dict get $device type] polarity] eq $polarity} {
            lappend members $index
            if {$output in [list [dict get $device drain] [dict get $device source]]} {
                lappend starts [list $name $index]
            }
        }
        incr index
    }
    if {![llength $starts]} {
        error "$cell: no ${polarity}fet touches $output"
    }

    # Walks from the output
    set chains {}
    set placed [dict create]
    foreach start [lsort -dictionary -index 0 $starts] {
        set index [lindex $start 1]
        set node $output
        set chain {}
        while 1 {
            set device [lindex $devices $index]
            set name [dict get $device name]
            dict set placed $index 1
            lappend chain $device
            set drain [dict get $device drain]
            set node [expr {$drain eq $node ? [dict get $device source] : $drain}]
            if {$node eq $rail} {
                break
            }
            if {$node eq $output} {
                error "$cell: $name leads back to $output"
            }
            if {$node in $ports} {
                error "$cell: $name leads from $output to port $node, which cannot be an inner node\
                    of a chain to $rail"
            }
            if {[dict exists $controls $node]} {
                error "$cell: inner node $node after $name is [dict get $controls $node]"
            }
            set joined [dict get $terminals $node]
            if {[llength $joined] != 2} {
                set names [lmap other $joined {dict get [lindex $devices $other] name}]
                error "$cell: inner node $node joins [count [llength $joined] device] ([join $names {, }]),\
                    where a chain node joins exactly two"
            }
            set index [lsearch -inline -not -exact $joined $index]
            set next [lindex $devices $index]
            if {[dict get $::imvt::device [dict get $next type] polarity] ne $polarity} {
                error "$cell: inner node $node after $name joins [dict get $next name], which is no ${polarity}fet"
            }
        }

        # Fingers in series
        if {[llength $chain] > 1} {
            foreach device $chain {
                set fingers [finger_count $device]
                if {$fingers > 1} {
                    set strap [::imvt::snap [expr {[dict get $::imvt::rule li.1] + 2 * [dict get $::imvt::rule li.3]}]]
                    error "$cell: [dict get $device name] has $fingers fingers (nf times m) in a series chain,\
                        and a fingered stack device needs an li1 strap over its inner node (li.1 plus\
                        li.3 on both sides, $strap um), more than a stack leaves between its gates,\
                        so each chain takes one nf=1 instance per position"
                }
            }
        }
        lappend chains $chain
    }

    foreach index $members {
        if {![dict exists $placed $index]} {
            error "$cell: [dict get [lindex $devices $index] name] lies on no chain from $output to $rail"
        }
    }
    return $chains
}

proc imvt::netlist::count {number noun} {
    return "$number $noun[expr {$number == 1 ? "" : "s"}]"
}

proc imvt::netlist::finger_count {device} {
    if {[dict exists $device fingers]} {
        return [dict get $device fingers]
    }
    return 1
}

# STACKS
# Chains that one imvt::stack draws. Every chain has the same gate and type at each position,
# and every device has the same W and L. A chain of one device counts one chain per finger.
# Types are given as the netlist names them, special_nfet_01v8 included.
proc imvt::netlist::stack {cell devices polarity output rail ports} {
    set chains [chains $cell $devices $polarity $output $rail $ports]
    set first [lindex $chains 0]
    set reference [lindex $first 0]
    set reference_name [dict get $reference name]

    set total 0
    set number 0
    foreach chain $chains {
        incr number
        set head [dict get [lindex $chain 0] name]
        if {[llength $chain] != [llength $first]} {
            error "$cell: chain $number ($head) has [count [llength $chain] device] where chain 1\
                ($reference_name) has [llength $first]"
        }
        set position 0
        foreach device $chain model $first {
            incr position
            set where "$cell: chain $number position $position ([dict get $device name])"
            foreach key {type gate} {
                if {[dict get $device $key] ne [dict get $model $key]} {
                    error "$where has $key [dict get $device $key] where chain 1 has [dict get $model $key]"
                }
            }
            foreach key {w l} {
                if {[dict get $device $key] ne [dict get $reference $key]} {
                    error "$where has $key [dict get $device $key] where chain 1 position 1\
                        ($reference_name) has [dict get $reference $key], and a stack takes one W and one L"
                }
            }
        }
        incr total [finger_count [lindex $chain 0]]
    }

    set types [lmap device $first {dict get $device type}]
    set w [dict get $reference w]
    foreach type $types {
        drawing_type $cell $type $w
    }
    return [dict create types $types gates [lmap device $first {dict get $device gate}] \
        w $w l [dict get $reference l] chains $total]
}
