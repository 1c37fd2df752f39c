namespace eval sizing {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # LIMITS
    variable limits_file [file join $root signoff central.limits.toml]
    variable band_limit
    variable ratio_limit
    variable total_tolerance
    variable columns 3                  ;# gate columns per device that magic/cells/inv.tcl draws
    variable corners
    variable corner_settings

    # ASSIGNMENTS
    variable assignments [dict create \
        fast [dict create n nfet_01v8_lvt p pfet_01v8 cell imvt_f__inv_1] \
        slow [dict create n nfet_01v8 p pfet_01v8_hvt cell imvt_s__inv_1] \
        mixed_lh [dict create n nfet_01v8_lvt p pfet_01v8_hvt cell imvt_m__inv_1] \
        mixed_hl [dict create n nfet_01v8 p pfet_01v8 cell imvt_m__inv_1] \
    ]
    variable mixed_names {mixed_lh mixed_hl}
    variable table_fields {assignment nf_n w_n nf_p w_p corner rise fall leakage_low leakage_high}
    variable chosen_head {cell device fingers {finger W (um)} {L (um)}}
}

# The cell width comes from the builder's own diffusion length, so the site count follows
# magic/imvt.tcl. Only its procs are defined on sourcing, so no Magic is needed.
uplevel #0 [list source [file join $::sizing::root tech template.tcl]]
uplevel #0 [list source [file join $::sizing::root magic imvt.tcl]]
uplevel #0 [list source [file join $::sizing::root tech limits.tcl]]
set sizing::total_tolerance $::imvt::gate_width_tolerance

# Every limit is read before any is set, so a file that fails leaves the limits as they were.
proc sizing::load_limits {path} {
    set settings [limits::corners $path]
    set bands [dict create]
    foreach corner [dict keys $settings] {
        dict set bands $corner [expr {[limits::max $path imvt_f__inv_1_edge_band_$corner] / 100.0}]
    }
    set ratios [dict create \
        delay_ratio [limits::max $path inv_1_mixed_delay_ratio] \
        leakage_ratio [limits::max $path inv_1_mixed_leakage_ratio]]

    variable corner_settings $settings
    variable corners [dict keys $settings]
    variable band_limit $bands
    variable ratio_limit $ratios
}

sizing::load_limits $::sizing::limits_file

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
proc sizing::special_floor {} {
    return [units [dict get $::imvt::device special_nfet_01v8 wmin]]
}

proc sizing::finger_range {type} {
    set low [units [dict get $::imvt::device $type wmin]]
    if {$type eq "nfet_01v8"} {
        set low [special_floor]
    }
    set high [units [::imvt::finger_max $type]]
    if {$high < $low} {
        error "$type has no finger width that fits the row ([microns $low] over [microns $high])"
    }
    return [list $low $high]
}

proc sizing::model_floors {type} {
    set floors [list [units [dict get $::imvt::device $type wmin]]]
    if {$type eq "nfet_01v8"} {
        set floors [linsert $floors 0 [special_floor]]
    }
    return $floors
}

proc sizing::kit_device {type width} {
    return [::imvt::drawn_type $type [microns $width]]
}

proc sizing::devices {name sizing} {
    set assignment [dict get $::sizing::assignments $name]
    lassign $sizing n_fingers n_width p_fingers p_width
    return [list [kit_device [dict get $assignment n] $n_width] [kit_device [dict get $assignment p] $p_width]]
}

# SIZINGS
# A sizing is {n_fingers n_width p_fingers p_width}, the fingers and finger width of the nfet and
# then of the pfet, with widths counted in grid steps.
proc sizing::total {sizing} {
    lassign $sizing n_fingers n_width p_fingers p_width
    return [expr {$n_fingers * $n_width + $p_fingers * $p_width}]
}

# Sites of the cell as magic/cells/inv.tcl frames it.
proc sizing::sites {sizing} {
    lassign $sizing n_fingers n_width p_fingers p_width
    set reach [::imvt::fet_length [expr {max($n_fingers, $p_fingers)}] [dict get $::imvt::device nfet_01v8 lmin]]
    set site [dict get $::imvt::row site_width]
    return [expr {int(ceil((2 * [dict get $::imvt::row diff_side_edge] + $reach) / $site - 1e-6))}]
}

proc sizing::describe {sizing} {
    lassign $sizing n_fingers n_width p_fingers p_width
    return [list $n_fingers [microns $n_width] $p_fingers [microns $p_width]]
}

# Totals are compared in grid steps, so a total exactly at the tolerance is inside it.
proc sizing::within {total target} {
    return [expr {100 * abs($total - $target) <= $::sizing::total_tolerance * $target}]
}

proc sizing::window {target} {
    set reach [expr {$::sizing::total_tolerance * $target / 100.0}]
    return [list [expr {int(ceil($target - $reach - 1e-9))}] [expr {int(floor($target + $reach + 1e-9))}]]
}

# The lines of a file, or an error that names what is missing.
proc sizing::lines_of {path what} {
    return [split [limits::read_text $path "no $what $path"] \n]
}

# RESULT TABLE
# One line per sizing and corner with the fields of table_fields, widths in um, delays in s and
# supply currents in A.
proc sizing::table_line {name sizing corner values} {
    return [join [concat [list $name] [describe $sizing] [list $corner] $values]]
}

proc sizing::read_table {path} {
    variable assignments
    variable columns
    variable corners
    variable table_fields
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
        if {[llength $fields] != [llength $table_fields]} {
            error "$where: [llength $fields] fields, not [llength $table_fields] ($table_fields)"
        }
        lassign $fields name n_fingers n_width p_fingers p_width corner rise fall low high
        if {![dict exists $assignments $name]} {
            error "$where: unknown assignment '$name'"
        }
        foreach {side count width} [list n $n_fingers $n_width p $p_fingers $p_width] {
            set type [dict get $assignments $name $side]
            if {![string is integer -strict $count] || $count < 1 || $count > $columns} {
                error "$where: $side finger count '$count' is not 1 to $columns"
            }
            if {![on_grid $width]} {
                error "$where: $side finger width '$width' is not a width on the $::imvt::grid um grid"
            }
            lassign [finger_range $type] floor ceiling
            if {[units $width] < $floor || [units $width] > $ceiling} {
                error "$where: $type finger width $width is outside [microns $floor] to [microns $ceiling] um"
            }
        }
        if {$corner ni $corners} {
            error "$where: unknown corner '$corner'"
        }
        foreach value [list $rise $fall $low $high] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$where: '$value' is not a positive number"
            }
        }
        set key [list $name [list $n_fingers [units $n_width] $p_fingers [units $p_width]]]
        if {[dict exists $found $key $corner]} {
            error "$where: a second $corner line for $name [describe [lindex $key 1]]"
        }
        dict set found $key $corner [dict create rise $rise fall $fall low $low high $high]
    }

    set candidates {}
    dict for {key values} $found {
        foreach corner $corners {
            if {![dict exists $values $corner]} {
                error "[file tail $path]: no $corner line for [lindex $key 0] [describe [lindex $key 1]]"
            }
        }
        lappend candidates [dict merge [dict create name [lindex $key 0] sizing [lindex $key 1]] $values]
    }
    if {![llength [rows_of $candidates fast]]} {
        error "[file tail $path]: no fast sizing"
    }
    return $candidates
}

# FIGURES
# The band is (rise - fall) / max, signed so that a slow rise is positive. The score is the larger
# of the two corners' bands over their limits, so a sizing inside both bands scores at most 1.
# Leakage is the mean of the supply currents at A = 0 and A = 1.
proc sizing::figures {candidates} {
    variable band_limit
    set rows {}
    foreach candidate $candidates {
        set sizing [dict get $candidate sizing]
        set row [dict create name [dict get $candidate name] sizing $sizing total [total $sizing] \
            sites [sites $sizing] score 0.0]
        dict for {corner limit} $band_limit {
            set value [dict get $candidate $corner]
            set rise [dict get $value rise]
            set fall [dict get $value fall]
            set worst [expr {max($rise, $fall)}]
            set band [expr {($rise - $fall) / $worst}]
            dict set row $corner [dict create rise $rise fall $fall worst $worst band $band \
                leakage [expr {([dict get $value low] + [dict get $value high]) / 2.0}]]
            dict set row score [expr {max([dict get $row score], abs($band) / $limit)}]
        }
        lappend rows $row
    }
    return $rows
}

proc sizing::rows_of {rows name} {
    return [lmap row $rows {expr {[dict get $row name] eq $name ? $row : [continue]}}]
}

proc sizing::inside {row} {
    return [expr {[dict get $row score] <= 1.0}]
}

# CHOICE
# Lowest score first, then the lower leakage at tt, then the order of the table.
proc sizing::centred {rows} {
    set best {}
    foreach row $rows {
        if {$best eq ""} {
            set best $row
            continue
        }
        set score [dict get $row score]
        set best_score [dict get $best score]
        if {$score < $best_score || ($score == $best_score
                && [dict get $row tt leakage] < [dict get $best tt leakage])} {
            set best $row
        }
    }
    return $best
}

# The centred sizing of the fewest sites inside the band, or the centred sizing of all when
# none is inside.
proc sizing::pick {rows} {
    set inside [lmap row $rows {expr {[inside $row] ? $row : [continue]}}]
    if {![llength $inside]} {
        return [centred $rows]
    }
    set fewest [tcl::mathfunc::min {*}[lmap row $inside {dict get $row sites}]]
    return [centred [lmap row $inside {expr {[dict get $row sites] == $fewest ? $row : [continue]}}]]
}

# Sizing inside the band whose total lies nearest the target, among those beyond the tolerance.
proc sizing::nearest {rows target} {
    set best {}
    foreach row $rows {
        if {![inside $row] || [within [dict get $row total] $target]} {
            continue
        }
        set distance [expr {abs([dict get $row total] - $target)}]
        if {$best eq "" || $distance < [lindex $best 0]
                || ($distance == [lindex $best 0] && [dict get $row score] < [dict get [lindex $best 1] score])} {
            set best [list $distance $row]
        }
    }
    return [lindex $best 1]
}

proc sizing::band_reasons {row} {
    set reasons {}
    dict for {corner limit} $::sizing::band_limit {
        set band [dict get $row $corner band]
        if {abs($band) > $limit} {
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
        dict set ratios leakage_ratio $corner [expr {[dict get $row $corner leakage] / [dict get $fast $corner leakage]}]
    }
    return $ratios
}

proc sizing::ratio_reasons {ratios} {
    set reasons {}
    foreach {key label} {delay_ratio "worst arc" leakage_ratio "mean leakage"} {
        set limit [dict get $::sizing::ratio_limit $key]
        dict for {corner ratio} [dict get $ratios $key] {
            if {$ratio > $limit} {
                lappend reasons [format "%s %.3f times the fast one at %s" $label $ratio $corner]
            }
        }
    }
    return $reasons
}

# The fast pick sets the target total. Every other assignment is picked among the sizings within
# the tolerance. A mixed assignment is picked among those that also meet both ratio limits at
# every corner, or among all of them when none does, and then carries the reasons of its miss.
# mixed names the mixed assignment that meets every rule with the least leakage at tt, or is empty.
proc sizing::choose {rows} {
    variable assignments
    variable mixed_names
    set fast_rows [rows_of $rows fast]
    if {![llength $fast_rows]} {
        error "no fast sizing among the results"
    }
    set fast [pick $fast_rows]
    set target [dict get $fast total]
    set result [dict create target $target window [window $target] mixed {}]

    foreach name [dict keys $assignments] {
        set own [rows_of $rows $name]
        if {$name eq "fast"} {
            set eligible $own
        } else {
            set eligible [lmap row $own {expr {[within [dict get $row total] $target] ? $row : [continue]}}]
        }
        set candidates $eligible
        if {$name in $mixed_names} {
            set meeting [lmap row $eligible {expr {[llength [ratio_reasons [ratios $row $fast]]] ? [continue] : $row}}]
            if {[llength $meeting]} {
                set candidates $meeting
            }
        }
        set row [pick $candidates]
        set choice [dict create row $row eligible [llength $eligible] reasons {} \
            delay_ratio {} leakage_ratio {} nearest [nearest $own $target]]
        if {$row eq ""} {
            dict set choice reasons [list "no sizing within $::sizing::total_tolerance% of the fast total"]
        } else {
            set choice [dict merge $choice [ratios $row $fast]]
            dict set choice reasons [band_reasons $row]
            if {$name in $mixed_names} {
                dict lappend choice reasons {*}[ratio_reasons [ratios $row $fast]]
            }
        }
        dict set result choices $name $choice
    }

    # MIXED RULE
    set mixed {}
    foreach name $mixed_names {
        set choice [dict get $result choices $name]
        if {[llength [dict get $choice reasons]]} {
            continue
        }
        if {$mixed eq "" || [dict get $choice row tt leakage]
                < [dict get $result choices $mixed row tt leakage]} {
            set mixed $name
        }
    }
    dict set result mixed $mixed
    return $result
}

proc sizing::choose_table {path} {
    return [choose [figures [read_table $path]]]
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
