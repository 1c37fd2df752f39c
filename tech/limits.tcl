namespace eval limits {}

# The whole text of a file, or the given message where it cannot be opened.
proc limits::read_text {path message} {
    if {[catch {open $path} handle]} {
        error $message
    }
    set text [read $handle]
    close $handle
    return $text
}

# The max of a locked [[spec]] row, found by its name.
proc limits::max {path row} {
    set text [limits::read_text $path "no limits file $path"]
    foreach block [lrange [split [string map [list {[[spec]]} \x01] $text] \x01] 1 end] {
        if {[regexp -line {^name = "([^"]+)"$} $block -> name] && $name eq $row} {
            if {![regexp -line {^max = (\S+)$} $block -> value] || ![string is double -strict $value]} {
                error "$path: row $row has no max"
            }
            return $value
        }
    }
    error "$path has no \[\[spec\]\] row $row"
}

# The locked [[corner]] tables as corner -> {section supply temperature}.
proc limits::corners {path} {
    set text [limits::read_text $path "no limits file $path"]
    set corners [dict create]
    foreach block [lrange [split [string map [list {[[corner]]} \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map [list {[[} \x02] $block] \x02] 0]
        set values {}
        foreach key {name process vdd temp} {
            if {![regexp -line "^$key = \"?(\[^\"\n\]+)\"?\$" $block -> value]} {
                error "$path: a \[\[corner\]\] has no $key"
            }
            lappend values [string trim $value]
        }
        lassign $values name process vdd temp
        if {![string is double -strict $vdd] || ![string is double -strict $temp]} {
            error "$path: corner $name has no number for vdd or temp"
        }
        dict set corners $name [dict create section $process supply $vdd temperature $temp]
    }
    if {![dict size $corners]} {
        error "$path has no \[\[corner\]\]"
    }
    return $corners
}

# The [spice] options of the configuration, so that our own simulations run as signoff's do.
proc limits::spice_options {path} {
    set text [limits::read_text $path "no configuration $path"]
    set options ""
    set table ""
    foreach line [split $text \n] {
        if {[regexp {^\s*\[+([^\]]+)\]+\s*$} $line -> name]} {
            set table $name
        } elseif {$table eq "spice" && [regexp {^\s*options\s*=} $line]} {
            if {![regexp {^\s*options\s*=\s*"([^"]*)"\s*$} $line -> options]} {
                error "$path: unparsed \[spice\] options '$line'"
            }
        }
    }
    return $options
}

# The cells of a configuration's [library] table, in order.
proc limits::cells {path} {
    set text [limits::read_text $path "no configuration $path"]
    set table ""
    set collecting 0
    set array ""
    foreach line [split $text \n] {
        regsub {\s*#.*$} $line {} line
        if {$collecting} {
            append array " " $line
            if {[string first \] $line] >= 0} {
                set collecting 0
            }
            continue
        }
        if {[regexp {^\s*\[+([^\]]+)\]+\s*$} $line -> name]} {
            set table $name
        } elseif {$table eq "library" && [regexp {^\s*cells\s*=\s*(.*)$} $line -> array]} {
            set collecting [expr {[string first \] $array] < 0}]
        }
    }
    if {$collecting || ![regexp {^\s*\[(.*)\]\s*$} $array -> items]} {
        error "$path: no \[library\] cells array"
    }
    set cells {}
    foreach item [split $items ,] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        if {![regexp {^"([^"]+)"$} $item -> cell]} {
            error "$path: unparsed \[library\] cell '$item'"
        }
        lappend cells $cell
    }
    if {![llength $cells]} {
        error "$path: the \[library\] cell list is empty"
    }
    return $cells
}
