namespace eval sweep::check {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $sweep::check::root tech template.tcl]
source [file join $sweep::check::root tech limits.tcl]
source [file join $sweep::check::root magic netlist.tcl]

# NUMBERS
# Plain decimals only, because Tcl also takes 0x1a, Inf and NaN as doubles.
proc sweep::check::length {where key text} {
    if {![regexp {^(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text] || $text <= 0} {
        error "$where: $key '$text' is not a length in um"
    }
    set snapped [::imvt::snap $text]
    if {abs($snapped - $text) > 1e-6} {
        error "$where: $key $text um is off the $::imvt::grid um grid"
    }
    return $snapped
}

# EXPECTED DEVICES
# Each line gives a point, its devices and, for a stack point, a dict of the stack's chains.
# Returns a dict from point to a dict of its devices and its stack ({} when the line has none),
# in the order of the file.
proc sweep::check::read_expected {path} {
    set text [::limits::read_text $path "cannot read the expected file $path"]
    set points [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path line $number"
        if {![string is list $line] || [llength $line] ni {2 3}} {
            error "$where: not a point, its list of devices and an optional stack"
        }
        lassign $line point devices stack
        if {![regexp {^\w+$} $point]} {
            error "$where: '$point' is not a point name"
        }
        if {[dict exists $points $point]} {
            error "$where: $point is given twice"
        }
        if {![string is list $devices]} {
            error "$where: $point: the devices are not a list"
        }
        dict set points $point devices [lmap device $devices {expected_device $where $point $device}]
        dict set points $point stack [expr {[llength $line] == 3 ? [expected_stack $where $point $stack] : {}}]
    }
    return $points
}

proc sweep::check::expected_device {where point device} {
    set keys {type w l fingers drain gate source bulk}
    if {![string is list $device] || [llength $device] != 2 * [llength $keys]
            || [lsort [dict keys $device]] ne [lsort $keys]} {
        error "$where: $point: device '$device' does not give each of $keys once"
    }
    set type [dict get $device type]
    if {![dict exists $::imvt::device $type]} {
        error "$where: $point: type '$type' is not a kit fet of the template"
    }
    foreach key {w l} {
        dict set device $key [length "$where: $point" $key [dict get $device $key]]
    }
    if {![regexp {^[1-9][0-9]*$} [dict get $device fingers]]} {
        error "$where: $point: fingers '[dict get $device fingers]' is not a whole number of at least 1"
    }

    # The key prints a net inside the cell as internal, so the name cannot also stand for a port.
    foreach role {drain gate source bulk} {
        if {[dict get $device $role] eq "internal"} {
            error "$where: $point: $role is 'internal', where a net inside the cell is written ''"
        }
    }
    return $device
}

proc sweep::check::expected_stack {where point stack} {
    set keys {polarity output rail types gates chains}
    if {![string is list $stack] || [llength $stack] % 2 || [dict size $stack] * 2 != [llength $stack]} {
        error "$where: $point: stack '$stack' is not a dict that gives each key once"
    }
    foreach key [dict keys $stack] {
        if {$key ni $keys} {
            error "$where: $point: stack key '$key' is none of $keys"
        }
    }
    foreach key $keys {
        if {![dict exists $stack $key]} {
            error "$where: $point: the stack gives no $key"
        }
    }

    set polarity [dict get $stack polarity]
    if {$polarity ni {n p}} {
        error "$where: $point: stack polarity '$polarity' is not n or p"
    }
    foreach key {output rail} {
        if {![regexp {^[^\s{}"]+$} [dict get $stack $key]]} {
            error "$where: $point: stack $key '[dict get $stack $key]' is not a net name"
        }
    }
    if {[dict get $stack output] eq [dict get $stack rail]} {
        error "$where: $point: the stack's output and rail are both [dict get $stack output]"
    }
    set types [dict get $stack types]
    if {![string is list $types] || ![llength $types]} {
        error "$where: $point: stack types '$types' is not a list of at least one type"
    }
    foreach type $types {
        if {![dict exists $::imvt::device $type]} {
            error "$where: $point: stack type '$type' is not a kit fet of the template"
        }
        if {[dict get $::imvt::device $type polarity] ne $polarity} {
            error "$where: $point: stack type $type is a [dict get $::imvt::device $type polarity]fet,\
                in a stack of polarity $polarity"
        }
    }
    dict set stack types [lrange $types 0 end]
    set gates [dict get $stack gates]
    if {![string is list $gates] || [llength $gates] != [llength $types]} {
        error "$where: $point: stack gates '$gates' do not name one net for each of the [llength $types] types"
    }
    foreach gate $gates {
        if {![regexp {^[^\s{}"]+$} $gate]} {
            error "$where: $point: stack gate '$gate' is not a net name"
        }
    }
    dict set stack gates [lrange $gates 0 end]
    if {![regexp {^[1-9][0-9]*$} [dict get $stack chains]]} {
        error "$where: $point: stack chains '[dict get $stack chains]' is not a whole number of at least 1"
    }
    return $stack
}

# EXTRACTED NETLIST
# Returns a dict of ports and devices. Each device is one finger with its name, type, W, L and
# nets as Magic names them.
proc sweep::check::read_extracted {path cell} {
    set text [::limits::read_text $path "cannot read $path"]

    # Continuation lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set ports {}
    set devices {}
    set state before
    foreach entry $lines {
        lassign $entry number line
        set line [string trim $line]
        set where "$path line $number"
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            if {$state ne "before"} {
                error "$where: a second .subckt"
            }
            if {$name ne $cell} {
                error "$where: .subckt $name, not $cell"
            }
            set ports [regexp -all -inline {\S+} $rest]
            if {"internal" in $ports} {
                error "$where: a port named internal cannot be told from a net inside the cell"
            }
            set state inside
        } elseif {[regexp -nocase {^\.ends(?:\s+(\S+))?$} $line -> name]} {
            if {$state ne "inside"} {
                error "$where: .ends outside .subckt $cell"
            }
            if {$name ne "" && $name ne $cell} {
                error "$where: .ends $name, not $cell"
            }
            set state after
        } elseif {$state ne "inside"} {
            error "$where: '$line' outside .subckt $cell"
        } elseif {[string index $line 0] eq "X"} {
            lappend devices [extracted_device $where $line]
        } elseif {![regexp {^[CR]\S*\s+\S+\s+\S+\s+\S+$} $line]} {
            error "$where: unparsed '$line'"
        }
    }
    if {$state eq "before"} {
        error "$path: no .subckt $cell"
    }
    if {$state eq "inside"} {
        error "$path: no .ends for $cell"
    }
    return [dict create ports $ports devices $devices]
}

proc sweep::check::extracted_device {where line} {
    if {![regexp {^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> name drain gate source bulk model rest]} {
        error "$where: unparsed device '$line'"
    }
    set type [regsub {^sky130_fd_pr__} $model {}]
    if {$type eq $model || ![dict exists $::imvt::device $type]} {
        error "$where: $name: model $model is not a kit fet of the template"
    }

    set parameters {}
    set pattern {(\w+)=(\S+)}
    foreach {- key value} [regexp -all -inline $pattern $rest] {
        dict set parameters [string tolower $key] $value
    }
    if {[string trim [regsub -all $pattern $rest {}]] ne ""} {
        error "$where: $name: unparsed parameters '[string trim $rest]'"
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$where: $name has no $key"
        }
        dict set parameters $key [length "$where: $name" $key [dict get $parameters $key]]
    }

    # Magic writes each finger as a device of its own. A multiplier would hide fingers from the
    # count, so one is refused rather than read.
    foreach key {m mult nf} {
        if {[dict exists $parameters $key] && [dict get $parameters $key] ne "1"} {
            error "$where: $name has $key=[dict get $parameters $key], where each finger is a device"
        }
    }

    return [dict create name $name type $type w [dict get $parameters w] l [dict get $parameters l] \
        drain $drain gate $gate source $source bulk $bulk]
}

# COMPARISON
# A device with every net that is not a port read as internal.
proc sweep::check::internal {device ports} {
    foreach role {drain gate source bulk} {
        if {[dict get $device $role] ni $ports} {
            dict set device $role internal
        }
    }
    return $device
}

# Drain and source are one unordered pair, as lvs sees them.
proc sweep::check::key {device} {
    set nets [lmap role {drain gate source bulk} {
        set net [dict get $device $role]
        expr {$net eq "" ? "internal" : $net}
    }]
    lassign $nets drain gate source bulk
    lassign [lsort [list $drain $source]] first second
    set w [::imvt::snap [dict get $device w]]
    set l [::imvt::snap [dict get $device l]]
    return "[dict get $device type] w $w l $l gate $gate between $first and $second on $bulk"
}

# One finding for each key whose count of fingers differs.
proc sweep::check::compare {cell expected devices ports} {
    set wanted [dict create]
    foreach device $expected {
        dict incr wanted [key $device] [dict get $device fingers]
    }
    set found [dict create]
    foreach device $devices {
        dict incr found [key [internal $device $ports]]
    }

    set findings {}
    foreach key [lsort -unique [concat [dict keys $wanted] [dict keys $found]]] {
        set want [expr {[dict exists $wanted $key] ? [dict get $wanted $key] : 0}]
        set have [expr {[dict exists $found $key] ? [dict get $found $key] : 0}]
        if {$want != $have} {
            lappend findings "$cell: $have of $key, $want expected"
        }
    }
    return $findings
}

# STACKS
# One finding for a chain count that differs and one for each chain whose types, read from the
# output, differ. A netlist that cannot be grouped into chains is an error of the point.
proc sweep::check::chains {point stack extracted} {
    set output [dict get $stack output]
    set rail [dict get $stack rail]
    set chains [::imvt::netlist::chains $point [dict get $extracted devices] [dict get $stack polarity] \
        $output $rail [dict get $extracted ports]]

    set findings {}
    set wanted [dict get $stack chains]
    if {[llength $chains] != $wanted} {
        lappend findings "$point: [::imvt::netlist::count [llength $chains] chain] from $output to $rail,\
            $wanted expected"
    }
    set number 0
    foreach chain $chains {
        incr number
        set types [lmap device $chain {dict get $device type}]
        if {$types ne [dict get $stack types]} {
            lappend findings "$point: chain $number reads $types from $output, [dict get $stack types] expected"
        }
        set gates [lmap device $chain {dict get $device gate}]
        if {$gates ne [dict get $stack gates]} {
            lappend findings "$point: chain $number reads gates $gates from $output, [dict get $stack gates] expected"
        }
    }
    return $findings
}

# RUN
# Checks the named points, or every point of the expected file when none is named, and returns
# a dict of the number checked, the findings and the errors. A point that cannot be checked is
# an error, never a pass.
proc sweep::check::run {expected_path folder points} {
    set expected [read_expected $expected_path]
    set errors {}
    if {![llength $points]} {
        set points [dict keys $expected]
        if {![llength $points]} {
            error "$expected_path: no points"
        }

        # A netlist without a line of its own would otherwise go unchecked.
        foreach path [lsort [glob -nocomplain -directory $folder *.spice]] {
            set point [file rootname [file tail $path]]
            if {![dict exists $expected $point]} {
                lappend errors "$point: $path has no line in $expected_path"
            }
        }
    }

    set checked 0
    set findings {}
    foreach point $points {
        if {![dict exists $expected $point]} {
            lappend errors "$point: no line in $expected_path"
            continue
        }
        set path [file join $folder $point.spice]
        if {![file isfile $path]} {
            lappend errors "$point: no extracted netlist $path"
            continue
        }
        if {[catch {read_extracted $path $point} extracted]} {
            lappend errors "$point: $extracted"
            continue
        }
        set entry [dict get $expected $point]
        set found [compare $point [dict get $entry devices] [dict get $extracted devices] [dict get $extracted ports]]
        if {[dict get $entry stack] ne ""} {
            if {[catch {chains $point [dict get $entry stack] $extracted} stack]} {
                lappend errors $stack
                continue
            }
            lappend found {*}$stack
        }
        lappend findings {*}$found
        incr checked
    }
    return [dict create checked $checked findings $findings errors $errors]
}

proc sweep::check::main {arguments} {
    if {[llength $arguments] < 2} {
        puts stderr "usage: tclsh sweep/check.tcl EXPECTED_FILE EXTRACTED_DIR \[POINT ...\]"
        return 1
    }
    set points [lassign $arguments expected_path folder]
    if {[catch {run $expected_path $folder $points} result]} {
        puts stderr $result
        return 1
    }
    set findings [dict get $result findings]
    set errors [dict get $result errors]
    foreach finding $findings {
        puts $finding
    }
    flush stdout
    foreach message $errors {
        puts stderr $message
    }
    puts "[dict get $result checked] points checked, [llength $findings] findings"
    return [expr {[llength $findings] || [llength $errors] ? 1 : 0}]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [sweep::check::main $::argv]
}
