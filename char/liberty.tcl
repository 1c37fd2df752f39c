# FORMAT
proc char::value {number} {
    return [format %.6g $number]
}

proc char::quoted_list {numbers} {
    set items {}
    foreach number $numbers {
        lappend items [value $number]
    }
    return "\"[join $items {, }]\""
}

proc char::corner_name {setting} {
    set temperature [expr {round([dict get $setting temperature])}]
    set supply [string map {. v} [format %.2f [dict get $setting supply]]]
    return [format {%s_%03dC_%s} [dict get $setting section] $temperature $supply]
}

proc char::read_figures {path} {
    set text [limits::read_text $path "no figures $path"]
    if {[catch {dict size $text}] || ![dict exists $text cell] || ![dict exists $text corner]
            || ![dict exists $text setting]
            || ![dict exists $text arcs] || ![dict exists $text leakage]} {
        error "$path is not a figures file of char/run.tcl"
    }
    set setting [dict get $text setting]
    if {[catch {dict size $setting}] || ![dict exists $setting section]
            || ![dict exists $setting supply] || ![string is double -strict [dict get $setting supply]]
            || ![dict exists $setting temperature] || ![string is double -strict [dict get $setting temperature]]} {
        error "$path has no setting of section, supply and temperature"
    }
    return $text
}

# Every figures file of one library must be run at the first one's setting. Numbers compare by
# value, so that 1.8 and 1.80 are one supply.
proc char::check_setting {path setting first reference} {
    foreach key [lsort -unique [concat [dict keys $reference] [dict keys $setting]]] {
        if {![dict exists $setting $key]} {
            error "$path has no $key, $first has $key [dict get $reference $key]"
        }
        if {![dict exists $reference $key]} {
            error "$path has $key [dict get $setting $key], $first has no $key"
        }
        set value [dict get $setting $key]
        set expected [dict get $reference $key]
        if {[string is double -strict $value] && [string is double -strict $expected]
                ? $value != $expected : $value ne $expected} {
            error "$path has $key $value, $first has $key $expected"
        }
    }
}

proc char::lef_size {path cell} {
    set text [limits::read_text $path "$cell: no LEF $path"]
    if {![regexp -line "^MACRO $cell\$" $text]
            || ![regexp -line {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$cell: $path has no MACRO $cell with a SIZE"
    }
    return [list $width $height]
}

# The rows of one field by slew, each by load, in the digits that the tables are written with
proc char::rows_of {grid points field} {
    set rows {}
    foreach slew [dict get $grid slews] {
        set row {}
        foreach load [dict get $grid loads] {
            if {![dict exists $points [list $slew $load]]} {
                error "no $field at slew $slew ns, load $load pF"
            }
            lappend row [value [dict get $points [list $slew $load] $field]]
        }
        lappend rows $row
    }
    return $rows
}

# One table in Liberty's layout, rows by input slew and columns by load.
proc char::table {name template grid points field indent} {
    set rows [lmap row [rows_of $grid $points $field] {quoted_list $row}]
    set lines [list "$indent$name (\"$template\") \{" \
        "$indent    index_1 ([quoted_list [dict get $grid slews]]);" \
        "$indent    index_2 ([quoted_list [dict get $grid loads]]);" \
        "$indent    values ([join $rows ", \\\n$indent        "]);" \
        "$indent\}"]
    return [join $lines \n]
}

proc char::template_name {kind cell} {
    return ${kind}_$cell
}

# LIMITS
# The six-digit value one unit in the last digit below text
proc char::next_below {text} {
    set unit [expr {10.0 ** (floor(log10($text)) - 5)}]
    return [value [expr {$text - $unit}]]
}

proc char::round_down {number} {
    set text [value $number]
    while {$text > $number} {
        set text [next_below $text]
    }
    return $text
}

# The load on a row of transitions by load where it first reaches limit, on the straight line
# between the load indices either side of the first value past it. A row that stays within limit
# gives nothing, and one past it from the start gives its first load.
proc char::crossing {loads row limit} {
    for {set j 0} {$j < [llength $row]} {incr j} {
        if {[lindex $row $j] > $limit} {
            break
        }
    }
    if {$j == [llength $row]} {
        return ""
    }
    if {$j == 0} {
        return [lindex $loads 0]
    }
    set low [lindex $loads [expr {$j - 1}]]
    set high [lindex $loads $j]
    set before [lindex $row [expr {$j - 1}]]
    set after [lindex $row $j]
    return [expr {$low + ($limit - $before) * ($high - $low) / double($after - $before)}]
}

# The output's rise_transition and fall_transition tables from the figures, as name -> rows
proc char::transition_tables {figures output} {
    set tables [dict create]
    foreach arc [dict get $figures arcs] {
        if {[dict get $arc output] ne $output} {
            continue
        }
        foreach direction {rise fall} {
            dict set tables "${direction}_transition from [dict get $arc input]" \
                [rows_of [dict get $figures grid] [dict get $arc tables $direction] slew]
        }
    }
    return $tables
}

# The last load index, or else the load where the first output transition reaches the cell's
# max_transition, whichever is less. It works on the six-digit values that the tables carry, so that
# the check reads the same numbers back.
proc char::max_capacitance {figures output} {
    set cell [dict get $figures cell]
    set slews [lmap slew [dict get $figures grid slews] {value $slew}]
    set loads [lmap load [dict get $figures grid loads] {value $load}]
    set limit [lindex $slews end]
    set tables [transition_tables $figures $output]

    # Crossings over rows and tables
    set least [lindex $loads end]
    dict for {table rows} $tables {
        foreach slew $slews row $rows {
            if {[lindex $row 0] > $limit} {
                error "$cell: output $output has $table [lindex $row 0] ns at slew $slew ns and its first\
                    load [lindex $loads 0] pF, past max_transition $limit ns"
            }
            set crossing [crossing $loads $row $limit]
            if {$crossing ne "" && $crossing < $least} {
                set least $crossing
            }
        }
    }
    if {$least == [lindex $loads end]} {
        return $least
    }

    # Rounding down can still leave a transition a few ulps past the limit where the crossing falls on
    # a six-digit value, so the written value is looked up again as the check will.
    set written [round_down $least]
    dict for {table rows} $tables {
        foreach slew $slews {
            while {[bilinear $slews $loads $rows $slew $written "$cell $output $table"] > $limit} {
                set written [next_below $written]
            }
        }
    }
    return $written
}

# LIBRARY
proc char::liberty {corner name paths lef_folder} {
    if {![llength $paths]} {
        error "$name: no figures to write"
    }
    set cells {}
    set sources [dict create]
    foreach path $paths {
        set figures [read_figures $path]
        if {[dict get $figures corner] ne $corner} {
            error "$path is of corner [dict get $figures corner], not $corner"
        }
        if {![dict size $sources]} {
            set first $path
            set setting [dict get $figures setting]
        } else {
            check_setting $path [dict get $figures setting] $first $setting
        }
        set cell [dict get $figures cell]
        if {[dict exists $sources $cell]} {
            error "$cell is given twice, in [dict get $sources $cell] and $path"
        }
        dict set sources $cell $path
        lappend cells $figures
    }
    set vdd [value [dict get $setting supply]]
    set condition [corner_name $setting]

    set lines [list "/* Generated by char/run.tcl from the extracted netlists at $corner; do not edit. */" \
        "library (\"$name\") \{" \
        "    technology (\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    capacitive_load_unit (1, \"pf\");"]

    # A library of taps and fills has no tables, and so no transition limit.
    set timed [lmap figures [lsort -command compare_cells $cells] {
        expr {[llength [dict get $figures arcs]] ? $figures : [continue]}
    }]
    if {[llength $timed]} {
        set least [tcl::mathfunc::min {*}[lmap figures $timed {lindex [dict get $figures grid slews] end}]]
        lappend lines "    default_max_transition : [value $least];"
    }
    lappend lines \
        "    default_cell_leakage_power : 0;" \
        "    default_input_pin_cap : 0;" \
        "    default_output_pin_cap : 0;" \
        "    default_inout_pin_cap : 0;" \
        "    default_fanout_load : 1;" \
        "    input_threshold_pct_rise : 50;" \
        "    input_threshold_pct_fall : 50;" \
        "    output_threshold_pct_rise : 50;" \
        "    output_threshold_pct_fall : 50;" \
        "    slew_lower_threshold_pct_rise : 20;" \
        "    slew_lower_threshold_pct_fall : 20;" \
        "    slew_upper_threshold_pct_rise : 80;" \
        "    slew_upper_threshold_pct_fall : 80;" \
        "    slew_derate_from_library : 1;" \
        "    nom_process : 1;" \
        "    nom_voltage : $vdd;" \
        "    nom_temperature : [value [dict get $setting temperature]];" \
        "    operating_conditions (\"$condition\") \{" \
        "        process : 1;" \
        "        voltage : $vdd;" \
        "        temperature : [value [dict get $setting temperature]];" \
        "    \}" \
        "    default_operating_conditions : \"$condition\";" \
        "    voltage_map (\"VPWR\", $vdd);" \
        "    voltage_map (\"VPB\", $vdd);" \
        "    voltage_map (\"VGND\", 0);" \
        "    voltage_map (\"VNB\", 0);"

    # TEMPLATES
    foreach figures $timed {
        set grid [dict get $figures grid]
        foreach {group kind variable} {
            lu_table_template delay input_net_transition
            power_lut_template energy input_transition_time
        } {
            lappend lines "    $group (\"[template_name $kind [dict get $figures cell]]\") \{" \
                "        variable_1 : \"$variable\";" \
                "        variable_2 : \"total_output_net_capacitance\";" \
                "        index_1 ([quoted_list [dict get $grid slews]]);" \
                "        index_2 ([quoted_list [dict get $grid loads]]);" \
                "    \}"
        }
    }

    foreach figures [lsort -command compare_cells $cells] {
        lappend lines "" [cell_group $figures $lef_folder]
    }
    lappend lines "\}"
    set text "[join $lines \n]\n"
    check_library [parse_liberty $text "$name as written"]
    return $text
}

proc char::compare_cells {left right} {
    return [string compare [dict get $left cell] [dict get $right cell]]
}

proc char::cell_group {figures lef_folder} {
    set cell [dict get $figures cell]
    set grid [dict get $figures grid]
    set max_transition [value [lindex [dict get $grid slews] end]]
    set function [function_of $cell]
    lassign [lef_size [file join $lef_folder $cell.lef] $cell] width height
    set lines [list "    cell (\"$cell\") \{" \
        "        area : [value [expr {$width * $height}]];" \
        "        cell_leakage_power : [value [dict get $figures mean_leakage]];"]
    if {[llength [dict get $function inputs]]} {
        dict for {index state} [dict get $figures leakage] {
            lappend lines "        leakage_power () \{" \
                "            when : \"[dict get $state when]\";" \
                "            value : [value [dict get $state power]];" \
                "        \}"
        }
    }
    set supplies [dict get $figures supplies]
    foreach {pin type bias} {VGND primary_ground VNB VNB pwell {} VPB nwell {} VPWR primary_power VPB} {
        if {$pin ni $supplies} {
            continue
        }
        lappend lines "        pg_pin (\"$pin\") \{" "            pg_type : \"$type\";" \
            "            voltage_name : \"$pin\";"
        if {$bias eq ""} {
            lappend lines "            physical_connection : \"device_layer\";"
        } elseif {$bias in $supplies} {
            lappend lines "            related_bias_pin : \"$bias\";"
        }
        lappend lines "        \}"
    }

    # INPUTS
    foreach pin [dict get $function inputs] {
        set rise [dict get $figures capacitance $pin rise]
        set fall [dict get $figures capacitance $pin fall]
        lappend lines "        pin (\"$pin\") \{" \
            "            direction : \"input\";" \
            "            capacitance : [value [expr {($rise + $fall) / 2.0}]];" \
            "            rise_capacitance : [value $rise];" \
            "            fall_capacitance : [value $fall];" \
            "            max_transition : $max_transition;" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";" \
            "        \}"
    }

    # OUTPUTS
    foreach {output expression} [dict get $function outputs] {
        lappend lines "        pin (\"$output\") \{" \
            "            direction : \"output\";" \
            "            function : \"$expression\";" \
            "            max_capacitance : [value [max_capacitance $figures $output]];" \
            "            max_transition : $max_transition;" \
            "            power_down_function : \"(!VPWR + VGND)\";" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";"
        foreach arc [dict get $figures arcs] {
            if {[dict get $arc output] ne $output} {
                continue
            }
            set tables [dict get $arc tables]
            set delay [template_name delay $cell]
            set energy [template_name energy $cell]
            lappend lines "            timing () \{" \
                "                related_pin : \"[dict get $arc input]\";" \
                "                timing_sense : \"[dict get $arc sense]\";" \
                "                timing_type : \"combinational\";" \
                [table cell_rise $delay $grid [dict get $tables rise] delay "                "] \
                [table rise_transition $delay $grid [dict get $tables rise] slew "                "] \
                [table cell_fall $delay $grid [dict get $tables fall] delay "                "] \
                [table fall_transition $delay $grid [dict get $tables fall] slew "                "] \
                "            \}" \
                "            internal_power () \{" \
                "                related_pin : \"[dict get $arc input]\";" \
                [table rise_power $energy $grid [dict get $tables rise] energy "                "] \
                [table fall_power $energy $grid [dict get $tables fall] energy "                "] \
                "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return [join $lines \n]
}

# CHECK
# Holds each input and output pin of a library to its limits: max_transition is the last slew index
# of every table of the pin, and at max_capacitance no output transition passes max_transition.
# Returns the number of pins held.
proc char::check_limits {path} {
    return [check_library [read_liberty $path]]
}

proc char::limit_of {pin name where} {
    if {![has_attribute $pin $name]} {
        error "$where has no $name"
    }
    set value [numbers [attribute $pin $name] "$where $name"]
    if {[llength $value] != 1} {
        error "$where: $name is '[attribute $pin $name]', not one number"
    }
    return $value
}

proc char::check_library {library} {
    set held 0
    foreach cell [groups $library cell] {
        set name [lindex $cell 2 0]

        # Tables as {output related label table}
        set tables {}
        foreach pin [groups $cell pin] {
            set output [lindex $pin 2 0]
            foreach group [concat [groups $pin timing] [groups $pin internal_power]] {
                if {![has_attribute $group related_pin]} {
                    error "$name pin $output: a [lindex $group 1] group has no related_pin"
                }
                set related [attribute $group related_pin]
                foreach table [lsearch -all -inline -index 0 [lindex $group 3] group] {
                    lappend tables [list $output $related "[lindex $table 1] from $related" $table]
                }
            }
        }

        foreach pin [groups $cell pin] {
            set pin_name [lindex $pin 2 0]
            set direction [expr {[has_attribute $pin direction] ? [attribute $pin direction] : ""}]
            if {$direction ni {input output}} {
                continue
            }
            set where "$name pin $pin_name"
            set limit [limit_of $pin max_transition $where]
            set own [lsearch -all -inline -exact -index [expr {$direction eq "input" ? 1 : 0}] $tables $pin_name]
            foreach entry $own {
                lassign $entry output related label table
                lassign [table_indices $table $library "$where $label"] slews loads
                if {[lindex $slews end] != $limit} {
                    error "$where: max_transition $limit ns is not the last slew index [lindex $slews end] ns\
                        of $label to $output"
                }
            }
            if {$direction eq "output"} {
                set capacitance [limit_of $pin max_capacitance $where]
                foreach entry $own {
                    lassign $entry output related label table
                    if {[lindex $table 1] ni {rise_transition fall_transition}} {
                        continue
                    }
                    lassign [table_indices $table $library "$where $label"] slews loads
                    foreach slew $slews {
                        set value [lookup $table $slew $capacitance "$where $label" $library]
                        if {$value > $limit} {
                            error "$where: $label is [value $value] ns at slew $slew ns and max_capacitance\
                                $capacitance pF, past max_transition $limit ns"
                        }
                    }
                }
            }
            incr held
        }
    }
    return $held
}
