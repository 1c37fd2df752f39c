# LIBERTY READER
# Reads the subset of Liberty that char/liberty.tcl writes into statements {kind name arguments
# body}, where kind is group, simple or complex. Anything else stops the reader with the file and
# line.
proc char::liberty_tokens {text path} {
    set tokens {}
    set line 1
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set c [string index $text $i]
        if {$c eq "\n"} {
            incr line
            incr i
        } elseif {[string is space $c] || ($c eq "\\" && [string index $text [expr {$i + 1}]] eq "\n")} {
            incr i
        } elseif {[string range $text $i [expr {$i + 1}]] eq "/*"} {
            set end [string first "*/" $text $i]
            if {$end < 0} {
                error "$path:$line: unterminated comment"
            }
            incr line [regexp -all {\n} [string range $text $i $end]]
            set i [expr {$end + 2}]
        } elseif {$c eq "\""} {
            set end [string first "\"" $text [expr {$i + 1}]]
            if {$end < 0} {
                error "$path:$line: unterminated string"
            }
            lappend tokens [list string [string range $text [expr {$i + 1}] [expr {$end - 1}]] $line]
            incr line [regexp -all {\n} [string range $text $i $end]]
            set i [expr {$end + 1}]
        } elseif {[string first $c "(){}:;,"] >= 0} {
            lappend tokens [list $c $c $line]
            incr i
        } elseif {[regexp {\A[A-Za-z0-9_.+\-!&|^]+} [string range $text $i end] word]} {
            lappend tokens [list word $word $line]
            incr i [string length $word]
        } else {
            error "$path:$line: unexpected character '$c'"
        }
    }
    return $tokens
}

# closing is the line of the group's opening brace, or 0 at the top level.
proc char::liberty_statements {tokensName indexName path {closing 0}} {
    upvar 1 $tokensName tokens $indexName index
    set statements {}
    while {$index < [llength $tokens]} {
        lassign [lindex $tokens $index] kind text line
        if {$kind eq "\}"} {
            if {!$closing} {
                error "$path:$line: '\}' without a group"
            }
            incr index
            return $statements
        }
        if {$kind ne "word"} {
            error "$path:$line: expected a name, found '$text'"
        }
        set name $text
        incr index
        lassign [lindex $tokens $index] kind text line
        if {$kind eq ":"} {
            incr index
            lassign [lindex $tokens $index] kind value line
            if {$kind ni {word string}} {
                error "$path:$line: $name has no value"
            }
            incr index
            if {[lindex $tokens $index 0] ne ";"} {
                error "$path:$line: $name : $value is not closed by ';'"
            }
            incr index
            lappend statements [list simple $name $value {}]
        } elseif {$kind eq "("} {
            incr index
            set arguments {}
            while {[lindex $tokens $index 0] ne ")"} {
                lassign [lindex $tokens $index] kind value line
                if {$kind in {word string}} {
                    lappend arguments $value
                } elseif {$kind ne ","} {
                    error "$path:$line: unexpected '$value' in the arguments of $name"
                }
                incr index
                if {$index >= [llength $tokens]} {
                    error "$path: the arguments of $name are not closed"
                }
            }
            incr index
            lassign [lindex $tokens $index] kind value line
            if {$kind eq "\{"} {
                incr index
                lappend statements [list group $name $arguments [liberty_statements tokens index $path $line]]
            } elseif {$kind eq ";"} {
                incr index
                lappend statements [list complex $name $arguments {}]
            } else {
                error "$path:$line: $name (...) is followed by '$value'"
            }
        } else {
            error "$path:$line: $name is followed by '$text'"
        }
    }
    if {$closing} {
        error "$path:$closing: a group is not closed"
    }
    return $statements
}

proc char::read_liberty {path} {
    return [parse_liberty [limits::read_text $path "no Liberty $path"] $path]
}

# path names the text in messages.
proc char::parse_liberty {text path} {
    set tokens [liberty_tokens $text $path]
    set index 0
    set statements [liberty_statements tokens index $path]
    if {[llength $statements] != 1 || [lindex $statements 0 0] ne "group" || [lindex $statements 0 1] ne "library"} {
        error "$path holds no single library group"
    }
    return [lindex $statements 0]
}

proc char::groups {statement name} {
    return [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 [lindex $statement 3] group] $name]
}

proc char::attribute {statement name} {
    foreach entry [lindex $statement 3] {
        if {[lindex $entry 0] in {simple complex} && [lindex $entry 1] eq $name} {
            return [lindex $entry 2]
        }
    }
    error "no $name in [lindex $statement 1] ([lindex $statement 2])"
}

proc char::has_attribute {statement name} {
    foreach entry [lindex $statement 3] {
        if {[lindex $entry 0] in {simple complex} && [lindex $entry 1] eq $name} {
            return 1
        }
    }
    return 0
}

proc char::numbers {text what} {
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "$what: '$item' is not a number"
        }
        lappend result $item
    }
    return $result
}

# TABLE LOOKUP
# Bilinear between grid points. A point past either edge of the table fails, so no figure is
# extrapolated.
proc char::bracket {axis value what} {
    set count [llength $axis]
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        error "$what: $value lies past the table's edge ([lindex $axis 0] to [lindex $axis end])"
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$value <= [lindex $axis [expr {$i + 1}]]} {
            break
        }
    }
    if {$count == 1} {
        return [list 0 0 0.0]
    }
    set low [lindex $axis $i]
    set high [lindex $axis [expr {$i + 1}]]
    return [list $i [expr {$i + 1}] [expr {($value - $low) / double($high - $low)}]]
}

# rows are by slew, each a list of values by load.
proc char::bilinear {slews loads rows slew load what} {
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            error "$what: a row of [llength $row] values for [llength $loads] loads"
        }
    }
    if {[llength $rows] != [llength $slews]} {
        error "$what: [llength $rows] rows for [llength $slews] slews"
    }
    lassign [bracket $slews $slew "$what slew"] i0 i1 u
    lassign [bracket $loads $load "$what load"] j0 j1 v
    set a [lindex $rows $i0 $j0]
    set b [lindex $rows $i0 $j1]
    set c [lindex $rows $i1 $j0]
    set d [lindex $rows $i1 $j1]
    return [expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}]
}

# A table's index_1 and index_2, each its own or else that of the template that the table names.
# Power tables name a power_lut_template, the others a lu_table_template.
proc char::table_indices {table library what} {
    set kind [expr {[string match *power [lindex $table 1]] ? "power_lut_template" : "lu_table_template"}]
    set name [lindex $table 2 0]
    set templates [lmap group [groups $library $kind] {
        expr {[lindex $group 2 0] eq $name ? $group : [continue]}
    }]
    set indices {}
    foreach index {index_1 index_2} {
        if {[has_attribute $table $index]} {
            set text [attribute $table $index]
        } elseif {[llength $templates] == 1 && [has_attribute [lindex $templates 0] $index]} {
            set text [attribute [lindex $templates 0] $index]
        } else {
            error "$what: no $index, in the table or in one $kind (\"$name\") of the library"
        }
        lappend indices [numbers [lindex $text 0] "$what $index"]
    }
    return $indices
}

proc char::lookup {table slew load what {library {}}} {
    lassign [table_indices $table $library $what] slews loads
    set rows [lmap row [attribute $table values] {numbers $row "$what values"}]
    return [bilinear $slews $loads $rows $slew $load $what]
}

# VERILOG
proc char::verilog {cell liberty_path} {
    set function [function_of $cell]
    set grid [grid_of $cell]
    set library [read_liberty $liberty_path]
    set found [lsearch -all -inline -index 2 [groups $library cell] $cell]
    if {[llength $found] != 1} {
        error "$liberty_path has [llength $found] cells $cell"
    }
    set cell_group [lindex $found 0]

    set ports {}
    foreach pin [dict get $function inputs] {
        lappend ports "    input  $pin"
    }
    foreach output [dict keys [dict get $function outputs]] {
        lappend ports "    output $output"
    }
    foreach pin [lsort [lmap pg_pin [groups $cell_group pg_pin] {lindex $pg_pin 2 0}]] {
        lappend ports "    inout  $pin"
    }
    set lines [list "// Generated by char/run.tcl from the tt Liberty ([file tail $liberty_path]); do not edit." \
        "// [dict get $function about]" \
        "`timescale 1ns / 1ps" \
        "module $cell (" [join $ports ",\n"] ");"]
    foreach {output expression} [dict get $function outputs] {
        lappend lines "    assign $output = $expression;"
    }

    # Delays at the spec point, from the tables of each arc
    set paths {}
    foreach pin_group [groups $cell_group pin] {
        set output [lindex $pin_group 2 0]
        foreach timing [groups $pin_group timing] {
            set related [attribute $timing related_pin]
            set delays {}
            foreach name {cell_rise cell_fall} {
                set tables [groups $timing $name]
                if {[llength $tables] != 1} {
                    error "$cell: $related to $output has [llength $tables] $name tables"
                }
                set table [lindex $tables 0]
                set what "$cell $related to $output $name"

                # The spec point must be a grid point, so that the delay is a figure and not a blend.
                lassign [table_indices $table $library $what] slews loads
                foreach {point index axis} [list spec_slew index_1 $slews spec_load index_2 $loads] {
                    if {[lsearch -exact -real $axis [dict get $grid $point]] < 0} {
                        error "$what: the $point [dict get $grid $point] is not a value of $index ([join $axis {, }])"
                    }
                }
                lappend delays [format %.4f [lookup $table [dict get $grid spec_slew] [dict get $grid spec_load] \
                    $what $library]]
            }
            lappend paths "        ($related => $output) = ([join $delays {, }]);"
        }
    }
    foreach {output expression} [dict get $function outputs] {
        foreach pin [dict get $function inputs] {
            if {[string first "($pin => $output)" [join $paths]] < 0
                    && [lsearch -exact [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression] $pin] >= 0} {
                error "$cell: $liberty_path has no timing from $pin to $output"
            }
        }
    }
    if {[llength $paths]} {
        lappend lines "" "    specify" {*}$paths "    endspecify"
    }
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}
