namespace eval sizing {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable limits_file [file join $root signoff central.limits.toml]
    variable configuration [file join $root signoff central.toml]
    variable tolerance
    variable corners
    variable corner_settings
    variable limits [dict create]
    variable cells [dict create]

    # Device of each letter of an assignment
    variable letters [dict create n {L nfet_01v8_lvt H nfet_01v8} p {L pfet_01v8 H pfet_01v8_hvt}]
    variable flavours [dict create fast f slow s mixed m]
    variable table_head {cell assignment nf_n w_n nf_p w_p corner}
    variable chosen_head {cell device fingers {finger W (um)} {L (um)}}
    variable stack_head {cell {stack from the output}}
}

# The site counts follow magic/imvt.tcl, whose procs are only defined on sourcing, so no Magic
# is needed.
uplevel #0 [list source [file join $::sizing::root char char.tcl]]
uplevel #0 [list source [file join $::sizing::root magic imvt.tcl]]
uplevel #0 [list source [file join $::sizing::root benches sizing cells.tcl]]
set sizing::tolerance $::imvt::gate_width_tolerance

# LIMITS
# Every limit of the given cells is read before any is set, so a file that fails leaves the
# limits as they were.
proc sizing::load_limits {path {cells {}}} {
    if {![llength $cells]} {
        set cells [dict keys $::sizing::cells]
    }
    set settings [limits::corners $path]
    set found [dict create]
    foreach cell $cells {
        foreach key {delay_ratio leakage_ratio} {
            dict set found $cell $key [limits::max $path ${cell}_mixed_$key]
        }
        dict for {flavour letter} $::sizing::flavours {
            foreach corner [dict keys $settings] {
                dict set found $cell band $flavour $corner \
                    [expr {[limits::max $path imvt_${letter}__${cell}_edge_band_$corner] / 100.0}]
            }
        }
    }

    variable corner_settings $settings
    variable corners [dict keys $settings]
    variable limits
    set limits [dict merge $limits $found]
}

proc sizing::limit {cell args} {
    variable limits
    if {![dict exists $limits $cell {*}$args]} {
        error "no limit [join $args { }] for $cell"
    }
    return [dict get $limits $cell {*}$args]
}

# GRID
proc sizing::units {length} {
    return [expr {round($length / $::imvt::grid)}]
}

proc sizing::microns {count} {
    set text [format %.3f [expr {$count * $::imvt::grid}]]
    return [string trimright [string trimright $text 0] .]
}

proc sizing::on_grid {text} {
    if {![string is double -strict $text] || $text <= 0} {
        return 0
    }
    set count [expr {$text / $::imvt::grid}]
    return [expr {abs($count - round($count)) < 1e-6}]
}

# DEVICES
# nfet_01v8 below its model floor is drawn by the builder as special_nfet_01v8, whose floor is
# then the floor of the nfet_01v8 fingers.
proc sizing::finger_range {type} {
    set low [units [dict get $::imvt::device $type wmin]]
    if {$type eq "nfet_01v8"} {
        set low [units [dict get $::imvt::device special_nfet_01v8 wmin]]
    }
    set high [units [::imvt::finger_max $type]]
    if {$high < $low} {
        error "$type has no finger width that fits the row ([microns $low] over [microns $high])"
    }
    return [list $low $high]
}

# A stack takes one W for all its positions, so its range is the overlap of its types' ranges.
proc sizing::side_range {types} {
    set low 0
    set high 1000000
    foreach type [lsort -unique $types] {
        lassign [finger_range $type] floor ceiling
        set low [expr {max($low, $floor)}]
        set high [expr {min($high, $ceiling)}]
    }
    if {$high < $low} {
        error "no finger width fits every type of {$types}"
    }
    return [list $low $high]
}

# ASSIGNMENTS
# An assignment is written pull-up / pull-down with one letter per type slot: one for devices in
# parallel, which share a type, and one per stack position from the output.
proc sizing::parse_code {code} {
    if {![regexp {^([LH]+)/([LH]+)$} $code -> up down]} {
        error "unknown assignment '$code'"
    }
    variable letters
    return [dict create \
        p [lmap letter [split $up ""] {dict get $letters p $letter}] \
        n [lmap letter [split $down ""] {dict get $letters n $letter}]]
}

proc sizing::flavour {code} {
    parse_code $code
    set letters [regsub -all / $code ""]
    if {[string match *H* $letters] && [string match *L* $letters]} {
        return mixed
    }
    return [expr {[string match *H* $letters] ? "slow" : "fast"}]
}

proc sizing::flavour_cell {cell flavour} {
    return imvt_[dict get $::sizing::flavours $flavour]__$cell
}

# SIZINGS
# A sizing is {n_count n_width p_count p_width}, widths in grid steps. A count is fingers per
# input for devices in parallel and chains for a stack.
proc sizing::describe {sizing} {
    lassign $sizing n_count n_width p_count p_width
    return [list $n_count [microns $n_width] $p_count [microns $p_width]]
}

proc sizing::key {sizing} {
    lassign [describe $sizing] n_count n_width p_count p_width
    return "${n_count}x$n_width/${p_count}x$p_width"
}

# Pull-up over pull-down gate width of one input, the axis of every search.
proc sizing::ratio {sizing} {
    lassign $sizing n_count n_width p_count p_width
    return [expr {double($p_count * $p_width) / ($n_count * $n_width)}]
}

# Kit devices of a sizing, pull-down then pull-up, one per type slot.
proc sizing::devices {code sizing} {
    lassign $sizing n_count n_width p_count p_width
    set types [parse_code $code]
    return [list \
        [lmap type [dict get $types n] {::imvt::drawn_type $type [microns $n_width]}] \
        [lmap type [dict get $types p] {::imvt::drawn_type $type [microns $p_width]}]]
}

proc sizing::sites {cell sizing} {
    set rule [dict get [description $cell] sites]
    if {[string is integer -strict $rule]} {
        return $rule
    }
    return [{*}$rule $sizing]
}

proc sizing::description {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no cell description for '$cell' (benches/sizing/cells.tcl)"
    }
    return [dict get $cells $cell]
}

proc sizing::pins {cell} {
    return [dict get [char::function_of [flavour_cell $cell fast]] inputs]
}

# The lines of a file, or an error that names what is missing.
proc sizing::lines_of {path what} {
    return [split [limits::read_text $path "no $what $path"] \n]
}

# RESULT TABLE
# One line per candidate and corner: the fields of table_head, then per input pin its worst rise
# and worst fall over side states (s), its capacitance (F), and the mean leakage (A).
proc sizing::figure_keys {cell} {
    set keys {}
    foreach pin [pins $cell] {
        lappend keys $pin.rise $pin.fall $pin.cap
    }
    return [lappend keys leakage]
}

proc sizing::table_line {cell code sizing corner values} {
    set fields [concat [list $cell $code] [describe $sizing] [list $corner]]
    foreach key [figure_keys $cell] {
        lappend fields $key=[format %.6g [dict get $values $key]]
    }
    return [join $fields]
}

proc sizing::read_table {path} {
    variable corners
    variable table_head
    set lines [lines_of $path "result table"]

    set found [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "[file tail $path] line $number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < [llength $table_head] + 1} {
            error "$where: [llength $fields] fields, fewer than [expr {[llength $table_head] + 1}]"
        }
        lassign $fields cell code n_count n_width p_count p_width corner
        if {[catch {description $cell} message]} {
            error "$where: $message"
        }
        if {[catch {parse_code $code} types]} {
            error "$where: $types"
        }
        set counts [dict get [description $cell] counts]
        foreach {side count width} [list n $n_count $n_width p $p_count $p_width] {
            lassign [dict get $counts $side] fewest most
            if {![string is integer -strict $count] || $count < $fewest || $count > $most} {
                error "$where: $side count '$count' is not $fewest to $most"
            }
            if {![on_grid $width]} {
                error "$where: $side finger width '$width' is not a width on the $::imvt::grid um grid"
            }
            lassign [side_range [dict get $types $side]] floor ceiling
            if {[units $width] < $floor || [units $width] > $ceiling} {
                error "$where: [join [lsort -unique [dict get $types $side]] {, }] finger width $width is\
                    outside [microns $floor] to [microns $ceiling] um"
            }
        }
        if {$corner ni $corners} {
            error "$where: unknown corner '$corner'"
        }

        set values [dict create]
        foreach token [lrange $fields [llength $table_head] end] {
            if {![regexp {^([A-Za-z0-9_.]+)=(.*)$} $token -> name value]} {
                error "$where: unparsed field '$token'"
            }
            if {$name ni [figure_keys $cell]} {
                error "$where: unknown figure '$name'"
            }
            if {[dict exists $values $name]} {
                error "$where: $name is given twice"
            }
            if {![char::is_number $value] || $value <= 0} {
                error "$where: $name '$value' is not a positive number"
            }
            dict set values $name $value
        }
        foreach name [figure_keys $cell] {
            if {![dict exists $values $name]} {
                error "$where: no $name"
            }
        }

        set sizing [list $n_count [units $n_width] $p_count [units $p_width]]
        set key [list $cell $code $sizing]
        if {[dict exists $found $key $corner]} {
            error "$where: a second $corner line for $cell $code [key $sizing]"
        }
        dict set found $key $corner $values
    }

    set candidates {}
    dict for {key values} $found {
        lassign $key cell code sizing
        foreach corner $corners {
            if {![dict exists $values $corner]} {
                error "[file tail $path]: no $corner line for $cell $code [key $sizing]"
            }
        }
        lappend candidates [dict merge [dict create cell $cell name $code sizing $sizing] $values]
    }
    if {![llength $candidates]} {
        error "[file tail $path]: no candidate"
    }
    foreach cell [lsort -unique [lmap candidate $candidates {dict get $candidate cell}]] {
        if {![llength [lmap candidate $candidates {
                expr {[dict get $candidate cell] eq $cell && [flavour [dict get $candidate name]] eq "fast"
                    ? 1 : [continue]}}]]} {
            error "[file tail $path]: no fast sizing of $cell"
        }
    }
    return $candidates
}

# FIGURES
# Per arc and corner the band is (rise - fall) / max, signed so that a slow rise is positive,
# and a corner's band is that of its arc furthest from zero. The score is the largest band over
# its limit, so a candidate inside both bands scores at most 1. centring is the largest band
# over its limit on the slow-rise side less that on the slow-fall side: positive asks for a
# stronger pull-up.
proc sizing::figures {candidates} {
    set rows {}
    foreach candidate $candidates {
        set cell [dict get $candidate cell]
        set code [dict get $candidate name]
        set flavour [flavour $code]
        set sizing [dict get $candidate sizing]
        set row [dict create cell $cell name $code flavour $flavour sizing $sizing \
            sites [sites $cell $sizing] score 0.0]
        set upper -1e9
        set lower -1e9
        foreach corner $::sizing::corners {
            set limit [limit $cell band $flavour $corner]
            set values [dict get $candidate $corner]
            set figures [dict create rise 0.0 fall 0.0 worst 0.0 band 0.0 \
                leakage [dict get $values leakage] arcs {} caps {}]
            foreach pin [pins $cell] {
                set rise [dict get $values $pin.rise]
                set fall [dict get $values $pin.fall]
                set band [expr {($rise - $fall) / max($rise, $fall)}]
                dict set figures arcs $pin [dict create rise $rise fall $fall band $band]
                dict set figures caps $pin [dict get $values $pin.cap]
                dict set figures rise [expr {max([dict get $figures rise], $rise)}]
                dict set figures fall [expr {max([dict get $figures fall], $fall)}]
                if {abs($band) > abs([dict get $figures band])} {
                    dict set figures band $band
                }
                set upper [expr {max($upper, $band / $limit)}]
                set lower [expr {max($lower, -$band / $limit)}]
            }
            dict set figures worst [expr {max([dict get $figures rise], [dict get $figures fall])}]
            dict set row $corner $figures
            dict set row score [expr {max([dict get $row score], abs([dict get $figures band]) / $limit)}]
        }
        dict set row centring [expr {$upper - $lower}]
        lappend rows $row
    }
    return $rows
}

proc sizing::rows_of {rows cell {name {}}} {
    return [lmap row $rows {expr {[dict get $row cell] eq $cell && ($name eq "" || [dict get $row name] eq $name)
        ? $row : [continue]}}]
}

proc sizing::inside {row} {
    return [expr {[dict get $row score] <= 1.0}]
}

# Signed deviation in percent of each pin's capacitance from the target at each corner, and
# whether all lie within the tolerance.
proc sizing::deviations {row target} {
    set result [dict create]
    foreach corner $::sizing::corners {
        dict for {pin reference} [dict get $target $corner] {
            dict set result $corner $pin \
                [expr {100.0 * ([dict get $row $corner caps $pin] - $reference) / $reference}]
        }
    }
    return $result
}

proc sizing::largest_deviation {row target} {
    set largest 0.0
    dict for {corner pins} [deviations $row $target] {
        dict for {pin deviation} $pins {
            if {abs($deviation) > abs($largest)} {
                set largest $deviation
            }
        }
    }
    return $largest
}

# A deviation exactly at the tolerance is inside it.
proc sizing::within {row target} {
    return [expr {abs([largest_deviation $row $target]) <= $::sizing::tolerance + 1e-9}]
}

proc sizing::targets_of {row} {
    set target [dict create]
    foreach corner $::sizing::corners {
        dict set target $corner [dict get $row $corner caps]
    }
    return $target
}

# CHOICE
# Lowest score first, then the lower leakage at the first corner, then the sizing, so that the
# order of the table never decides.
proc sizing::better {row best} {
    set first [lindex $::sizing::corners 0]
    foreach key [list score [list $first leakage]] {
        set mine [dict get $row {*}$key]
        set theirs [dict get $best {*}$key]
        if {$mine != $theirs} {
            return [expr {$mine < $theirs}]
        }
    }
    return [expr {[string compare [dict get $row sizing] [dict get $best sizing]] < 0}]
}

proc sizing::centred {rows} {
    set best {}
    foreach row $rows {
        if {$best eq "" || [better $row $best]} {
            set best $row
        }
    }
    return $best
}

# The centred candidate of the fewest sites inside the band, or the centred one of all when
# none is inside.
proc sizing::pick {rows} {
    set inside [lmap row $rows {expr {[inside $row] ? $row : [continue]}}]
    if {![llength $inside]} {
        return [centred $rows]
    }
    set fewest [tcl::mathfunc::min {*}[lmap row $inside {dict get $row sites}]]
    return [centred [lmap row $inside {expr {[dict get $row sites] == $fewest ? $row : [continue]}}]]
}

# The candidate inside the band whose capacitance lies nearest the target, among those outside
# the tolerance.
proc sizing::nearest {rows target} {
    set best {}
    foreach row $rows {
        if {![inside $row] || [within $row $target]} {
            continue
        }
        set distance [expr {abs([largest_deviation $row $target])}]
        if {$best eq "" || $distance < [lindex $best 0]
                || ($distance == [lindex $best 0] && [better $row [lindex $best 1]])} {
            set best [list $distance $row]
        }
    }
    return [lindex $best 1]
}

# The candidate whose capacitance lies nearest the target, the better one of equal distance.
proc sizing::closest {rows target} {
    set best {}
    foreach row $rows {
        set distance [expr {abs([largest_deviation $row $target])}]
        if {$best eq "" || $distance < [lindex $best 0]
                || ($distance == [lindex $best 0] && [better $row [lindex $best 1]])} {
            set best [list $distance $row]
        }
    }
    return [lindex $best 1]
}

proc sizing::band_reasons {row} {
    set reasons {}
    foreach corner $::sizing::corners {
        set band [dict get $row $corner band]
        if {abs($band) > [limit [dict get $row cell] band [dict get $row flavour] $corner]} {
            lappend reasons [format "band %+.1f%% at %s" [expr {$band * 100}] $corner]
        }
    }
    return $reasons
}

# Worst arc and mean leakage of a row over those of the fast pick, per corner.
proc sizing::ratios {row fast} {
    set ratios [dict create]
    foreach corner $::sizing::corners {
        dict set ratios delay_ratio $corner [expr {[dict get $row $corner worst] / [dict get $fast $corner worst]}]
        dict set ratios leakage_ratio $corner \
            [expr {[dict get $row $corner leakage] / [dict get $fast $corner leakage]}]
    }
    return $ratios
}

proc sizing::ratio_reasons {cell ratios} {
    set reasons {}
    foreach {key label} {delay_ratio "worst arc" leakage_ratio "mean leakage"} {
        set limit [limit $cell $key]
        dict for {corner ratio} [dict get $ratios $key] {
            if {$ratio > $limit} {
                lappend reasons [format "%s %.3f times the fast one at %s" $label $ratio $corner]
            }
        }
    }
    return $reasons
}

# Assignments in a fixed order: fast, slow, then mixed by pull-up and pull-down letters, L before H.
proc sizing::code_order {codes} {
    return [lsort -command {apply {{a b} {
        set rank [dict create fast 0 slow 1 mixed 2]
        set difference [expr {[dict get $rank [sizing::flavour $a]] - [dict get $rank [sizing::flavour $b]]}]
        if {$difference} {
            return $difference
        }
        return [string compare [string map {L 0 H 1} $a] [string map {L 0 H 1} $b]]
    }}} [lsort -unique $codes]]
}

# The fast pick sets each pin's capacitance target. Every other assignment is picked among the
# candidates within the tolerance of it. A mixed assignment is picked among those that also meet
# both ratio limits at every corner, or among all of them when none does, and then carries the
# reasons of its miss. mixed names the mixed assignment that meets every rule with the least
# mean leakage at tt, or is empty.
proc sizing::choose_cell {rows cell} {
    set own [rows_of $rows $cell]
    set codes [code_order [lmap row $own {dict get $row name}]]
    set fast_code [lindex $codes 0]
    if {[flavour $fast_code] ne "fast"} {
        error "no fast sizing of $cell among the results"
    }
    set fast [pick [rows_of $own $cell $fast_code]]
    set target [targets_of $fast]
    set result [dict create fast $fast_code target $target mixed {} codes $codes]

    foreach code $codes {
        set candidates [rows_of $own $cell $code]
        if {$code eq $fast_code} {
            set eligible $candidates
        } else {
            set eligible [lmap row $candidates {expr {[within $row $target] ? $row : [continue]}}]
        }
        set pool $eligible
        if {[flavour $code] eq "mixed"} {
            set meeting [lmap row $eligible {
                expr {[llength [ratio_reasons $cell [ratios $row $fast]]] ? [continue] : $row}
            }]
            if {[llength $meeting]} {
                set pool $meeting
            }
        }
        set row [pick $pool]
        set choice [dict create row $row measured [llength $candidates] eligible [llength $eligible] \
            reasons {} delay_ratio {} leakage_ratio {} nearest [nearest $candidates $target] \
            closest [closest $candidates $target]]
        if {$row eq ""} {
            dict set choice reasons [list "no candidate within $::sizing::tolerance% of the fast pin capacitance"]
        } else {
            set choice [dict merge $choice [ratios $row $fast]]
            dict set choice reasons [band_reasons $row]
            if {[flavour $code] eq "mixed"} {
                dict lappend choice reasons {*}[ratio_reasons $cell [ratios $row $fast]]
            }
        }
        dict set result choices $code $choice
    }

    # MIXED RULE
    set mixed {}
    foreach code $codes {
        set choice [dict get $result choices $code]
        if {[flavour $code] ne "mixed" || [llength [dict get $choice reasons]]} {
            continue
        }
        if {$mixed eq ""} {
            set mixed $code
            continue
        }
        set row [dict get $choice row]
        set best [dict get $result choices $mixed row]
        foreach corner $::sizing::corners {
            set mine [dict get $row $corner leakage]
            set theirs [dict get $best $corner leakage]
            if {$mine != $theirs} {
                if {$mine < $theirs} {
                    set mixed $code
                }
                break
            }
        }
    }
    dict set result mixed $mixed
    return $result
}

proc sizing::choose {rows} {
    set result [dict create]
    foreach cell [lsort -unique [lmap row $rows {dict get $row cell}]] {
        dict set result $cell [choose_cell $rows $cell]
    }
    return $result
}

proc sizing::choose_table {path} {
    return [choose [figures [read_table $path]]]
}

# The flavour's pick of a cell as {code row}, the mixed one empty when no assignment meets the rule.
proc sizing::flavour_pick {result flavour} {
    switch -- $flavour {
        fast {set code [dict get $result fast]}
        mixed {set code [dict get $result mixed]}
        slow {
            set code [lindex [lmap code [dict get $result codes] {
                expr {[flavour $code] eq "slow" ? $code : [continue]}}] 0]
        }
    }
    if {$code eq ""} {
        return {}
    }
    return [list $code [dict get $result choices $code row]]
}

# CHOSEN DEVICES
# The devices table under "## Chosen sizes" of a sizing report, as cell -> sorted list of
# {type fingers width length}.
proc sizing::chosen_devices {path} {
    variable chosen_head
    set lines [lines_of $path "sizing report"]

    set start [lsearch -exact $lines "## Chosen sizes"]
    if {$start < 0} {
        error "[file tail $path] has no section '## Chosen sizes'"
    }
    set head "| [join $chosen_head { | }] |"
    set at [lsearch -exact [lrange $lines $start end] $head]
    set next [lsearch -glob [lrange $lines [expr {$start + 1}] end] "## *"]
    if {$at < 0 || ($next >= 0 && $at > $next)} {
        error "[file tail $path]: no devices table under '## Chosen sizes'"
    }
    set number [expr {$start + $at + 2}]
    set chosen [dict create]
    foreach line [lrange $lines $number end] {
        incr number
        if {[string index $line 0] ne "|"} {
            break
        }
        set where "[file tail $path] line $number"
        if {[string match |---* $line]} {
            continue
        }
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] != [llength $chosen_head]} {
            error "$where: [llength $cells] columns, not [llength $chosen_head]"
        }
        lassign $cells cell type fingers width length
        if {![dict exists $::imvt::device $type]} {
            error "$where: '$type' is not a device of the template"
        }
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "$where: '$fingers' is not a finger count"
        }
        foreach value [list $width $length] {
            if {![on_grid $value]} {
                error "$where: '$value' is not a length on the $::imvt::grid um grid"
            }
        }
        set device [list $type $fingers [::imvt::snap $width] [::imvt::snap $length]]
        if {[dict exists $chosen $cell] && [list $type [lindex $device 2] [lindex $device 3]] in
                [lmap entry [dict get $chosen $cell] {lreplace $entry 1 1}]} {
            error "$where: a second line for $cell with $type of W $width and L $length"
        }
        dict lappend chosen $cell $device
    }
    if {![dict size $chosen]} {
        error "[file tail $path]: the devices table under '## Chosen sizes' is empty"
    }
    dict for {cell devices} $chosen {
        dict set chosen $cell [lsort $devices]
    }
    return $chosen
}

# The stack table under "## Chosen sizes" of a sizing report, as cell -> types from the output.
proc sizing::chosen_stacks {path} {
    variable stack_head
    set lines [lines_of $path "sizing report"]
    set start [lsearch -exact $lines "## Chosen sizes"]
    if {$start < 0} {
        error "[file tail $path] has no section '## Chosen sizes'"
    }
    set at [lsearch -exact [lrange $lines $start end] "| [join $stack_head { | }] |"]
    set next [lsearch -glob [lrange $lines [expr {$start + 1}] end] "## *"]
    if {$at < 0 || ($next >= 0 && $at > $next)} {
        return {}
    }
    set number [expr {$start + $at + 2}]
    set stacks [dict create]
    foreach line [lrange $lines $number end] {
        incr number
        if {[string index $line 0] ne "|"} {
            break
        }
        if {[string match |---* $line]} {
            continue
        }
        set where "[file tail $path] line $number"
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] != [llength $stack_head]} {
            error "$where: [llength $cells] columns, not [llength $stack_head]"
        }
        lassign $cells cell order
        set types [lmap type [split $order ,] {string trim $type}]
        foreach type $types {
            if {![dict exists $::imvt::device $type]} {
                error "$where: '$type' is not a device of the template"
            }
        }
        if {[dict exists $stacks $cell]} {
            error "$where: a second stack for $cell"
        }
        dict set stacks $cell $types
    }
    return $stacks
}

# The devices of an exported netlist in the same form, one entry per type, finger width and L.
proc sizing::netlist_devices {devices} {
    set groups [dict create]
    foreach device $devices {
        set key [list [dict get $device type] [dict get $device w] [dict get $device l]]
        dict incr groups $key [dict get $device fingers]
    }
    set result {}
    dict for {key fingers} $groups {
        lassign $key type width length
        lappend result [list $type $fingers $width $length]
    }
    return [lsort $result]
}

sizing::load_limits $::sizing::limits_file
