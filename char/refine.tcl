namespace eval char {
    variable midpoint_share 0.02        ;# of the simulated figure
    variable midpoint_ns 0.001
    variable grid_tables {rise delay cell_rise rise slew rise_transition fall delay cell_fall fall slew fall_transition}
}

# MIDPOINTS
proc char::midpoints {axis} {
    set result {}
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        lappend result [number [expr {($low + $high) / 2.0}]]
    }
    return $result
}

proc char::dense {axis} {
    return [lsort -real -unique [concat $axis [midpoints $axis]]]
}

proc char::value_at {values slew load what} {
    set key [list [number $slew] [number $load]]
    if {![dict exists $values $key]} {
        error "$what: no figure at slew $slew ns, load $load pF"
    }
    set value [dict get $values $key]
    if {![is_number $value]} {
        error "$what: the figure at slew $slew ns, load $load pF is '$value', not a number"
    }
    return $value
}

# How far the table's bilinear value at a midpoint lies from the simulated one. A midpoint holds
# where the error is within midpoint_share of the simulated figure or within midpoint_ns, so an
# excess above 1 fails.
proc char::midpoint_error {kind gap slew load table simulated} {
    variable midpoint_share
    variable midpoint_ns
    set error [expr {$table - $simulated}]
    set excess [expr {abs($error) / $midpoint_ns}]
    set share ""
    if {$simulated != 0} {
        set share [expr {$error / abs($simulated)}]
        set excess [expr {min($excess, abs($share) / $midpoint_share)}]
    }
    return [dict create kind $kind gap $gap slew $slew load $load table $table simulated $simulated \
        error $error share $share excess $excess]
}

# Every midpoint of one table: between neighbouring slews at each load, between neighbouring loads
# at each slew, and at the centre of each cell of the grid, where signoff's between-point items lie.
proc char::midpoint_errors {slews loads values what} {
    set slew_gaps [midpoints $slews]
    set load_gaps [midpoints $loads]
    set points {}
    set i 0
    foreach middle $slew_gaps {
        lappend points {*}[lmap load $loads {list slew $i $middle $load}]
        incr i
    }
    set j 0
    foreach middle $load_gaps {
        lappend points {*}[lmap slew $slews {list load $j $slew $middle}]
        incr j
    }
    set i 0
    foreach slew $slew_gaps {
        set j 0
        foreach load $load_gaps {
            lappend points [list centre [list $i $j] $slew $load]
            incr j
        }
        incr i
    }

    # Edge midpoints come before centres, which refine_step weighs against them.
    set rows [lmap slew $slews {lmap load $loads {value_at $values $slew $load $what}}]
    return [lmap point $points {
        lassign $point kind gap slew load
        midpoint_error $kind $gap $slew $load [bilinear $slews $loads $rows $slew $load $what] \
            [value_at $values $slew $load $what]
    }]
}

# REFINEMENT
# One round over every table of a cell: a failed midpoint between two slews adds that slew, and
# one between two loads adds that load. A failed centre whose gaps are not split yet splits the
# gap whose own midpoints in that table are worse, or both where they are equal. The worst
# midpoint of each table is kept for the report.
proc char::refine_step {slews loads tables} {
    set split [dict create slew {} load {}]
    set centres {}
    set worst [dict create]
    set failures 0
    dict for {name values} $tables {
        set records [midpoint_errors $slews $loads $values $name]
        set edges [dict create]
        foreach record $records {
            set kind [dict get $record kind]
            set gap [dict get $record gap]
            set excess [dict get $record excess]
            if {![dict exists $worst $name] || $excess > [dict get $worst $name excess]} {
                dict set worst $name $record
            }
            if {$kind ne "centre" && (![dict exists $edges $kind $gap] || $excess > [dict get $edges $kind $gap])} {
                dict set edges $kind $gap $excess
            }
            if {$excess <= 1} {
                continue
            }
            incr failures
            if {$kind eq "centre"} {
                lappend centres [list $gap [dict get $edges slew [lindex $gap 0]] [dict get $edges load [lindex $gap 1]]]
            } elseif {$gap ni [dict get $split $kind]} {
                dict lappend split $kind $gap
            }
        }
    }
    foreach centre $centres {
        lassign $centre gap slew_excess load_excess
        lassign $gap i j
        if {$i in [dict get $split slew] || $j in [dict get $split load]} {
            continue
        }
        if {$slew_excess >= $load_excess} {
            dict lappend split slew $i
        }
        if {$load_excess >= $slew_excess} {
            dict lappend split load $j
        }
    }
    set slew_gaps [midpoints $slews]
    set load_gaps [midpoints $loads]
    return [dict create failures $failures worst $worst \
        slews [lsort -real [concat $slews [lmap i [dict get $split slew] {lindex $slew_gaps $i}]]] \
        loads [lsort -real [concat $loads [lmap j [dict get $split load] {lindex $load_gaps $j}]]]]
}

# Rounds of measurement at the grid and its midpoints until every midpoint of every table holds.
# measure is a command that takes the slews and loads to simulate and returns table name ->
# {slew load} -> figure. A grid that grows past the budget, a count of points, fails.
proc char::refine {cell grid measure budget} {
    set slews [lmap slew [dict get $grid slews] {number $slew}]
    set loads [lmap load [dict get $grid loads] {number $load}]
    set round 0
    while 1 {
        incr round
        set tables [{*}$measure [dense $slews] [dense $loads]]
        if {![dict size $tables]} {
            error "$cell: the measurement gave no table"
        }
        set step [refine_step $slews $loads $tables]
        if {![dict get $step failures]} {
            return [dict create cell $cell slews $slews loads $loads rounds $round budget $budget \
                worst [dict get $step worst]]
        }
        set slews [dict get $step slews]
        set loads [dict get $step loads]
        set points [expr {[llength $slews] * [llength $loads]}]
        if {$points > $budget} {
            error "$cell: after round $round the grid needs [llength $slews] slews by [llength $loads]\
                loads, $points points, past the budget of $budget points ([dict get $step failures]\
                midpoints failed)"
        }
    }
}

# MEASUREMENT
# One deck per corner at the given points, run side by side. Each arc's tables are the worst side
# state's, as Liberty writes them.
proc char::measure {cell netlist folder slews loads} {
    variable grid_tables
    set corners [limits::corners [file join $char::root signoff central.limits.toml]]
    set grid [dict merge [start_grid $cell] [dict create slews $slews loads $loads]]
    set runs [dict create]
    dict for {corner setting} $corners {
        dict set runs $corner [start_deck [deck $cell $corner $setting $netlist $slews $loads] \
            [file join $folder $corner] $cell]
    }
    set tables [dict create]
    dict for {corner setting} $corners {
        set figures [settled_figures [dict get $runs $corner] $cell $corner $setting $netlist \
            [file join $folder $corner] $grid]
        foreach arc [dict get $figures arcs] {
            set arc_name [dict get $arc input]-[dict get $arc output]
            foreach {direction field table} $grid_tables {
                set values [dict create]
                dict for {point point_figures} [dict get $arc tables $direction] {
                    dict set values [lmap value $point {number $value}] [dict get $point_figures $field]
                }
                dict set tables [list $corner $arc_name $table] $values
            }
        }
    }
    return $tables
}

# REPORT
# The commit of a tree without changes, apart from the files that make grids writes
proc char::run_commit {root outputs} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "no git commit to name the run by"
    }
    set changes [exec git -C $root status --porcelain --untracked-files=no -- . \
        {*}[lmap output $outputs {string cat ":!" $output}]]
    if {$changes ne ""} {
        error "the tree differs from commit $commit, so the run can't be named by it: [join [split $changes \n] {, }]"
    }
    return $commit
}

proc char::read_result {path} {
    set result [limits::read_text $path "no refinement result $path"]
    if {[catch {dict size $result}]} {
        error "$path is not a refinement result of char/refine.tcl"
    }
    foreach key {cell slews loads rounds budget worst} {
        if {![dict exists $result $key]} {
            error "$path is not a refinement result of char/refine.tcl: no $key"
        }
    }
    return $result
}

proc char::ps {value} {
    return [format %.2f [expr {$value * 1000}]]
}

proc char::grids_file {results commit} {
    set lines [list "# Generated by char/refine.tcl (make grids) at commit $commit; do not edit." \
        "namespace eval char \{" "    variable grids \[dict create \\"]
    foreach result $results {
        lappend lines "        [dict get $result cell] \{slews \{[dict get $result slews]\} loads\
            \{[dict get $result loads]\}\} \\"
    }
    lappend lines "    \]" "\}"
    return "[join $lines \n]\n"
}

proc char::grids_report {results commit} {
    variable midpoint_share
    variable midpoint_ns
    set corners [join [dict keys [limits::corners [file join $char::root signoff central.limits.toml]]] " and "]
    set lines [list "<!-- Generated by char/refine.tcl (make grids) at commit $commit; do not edit. -->" "" \
        "# Characterisation grids" "" \
        "Each logic cell is characterised on its own grid of input slews and output loads, chosen by\
        `make grids` at commit $commit from the starting grid of the cell table (char/cells.tcl). Each\
        round simulates the extracted cell at $corners on the grid and on every midpoint: between\
        neighbouring slews at each load, between neighbouring loads at each slew, and at the centre of\
        each cell of the grid. Where the table's bilinear value misses a midpoint's delay or slew by\
        more than [format %g [expr {100 * $midpoint_share}]]% and by more than\
        [format %g [expr {1000 * $midpoint_ns}]] ps, that gap gets its midpoint as a new index value.\
        The rounds stop when every midpoint holds, and a grid past its budget of points fails." "" \
        "## Grids" "" \
        "| cell | slews (ns) | loads (pF) | points | budget | rounds |" \
        "|---|---|---|---|---|---|"]
    foreach result $results {
        set slews [dict get $result slews]
        set loads [dict get $result loads]
        lappend lines "| [dict get $result cell] | [join $slews {, }] | [join $loads {, }] |\
            [expr {[llength $slews] * [llength $loads]}] | [dict get $result budget] | [dict get $result rounds] |"
    }
    lappend lines "" "## Worst midpoint of each table" "" \
        "The worst midpoint of each table in the last round, where every midpoint held. Errors are the\
        table's value less ngspice's." "" \
        "| cell | corner | arc | table | midpoint | slew (ns) | load (pF) | table (ps) | ngspice (ps) | error (ps) | error (%) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach result $results {
        foreach name [lsort [dict keys [dict get $result worst]]] {
            lassign $name corner arc table
            set record [dict get $result worst $name]
            set share [dict get $record share]
            lappend lines "| [dict get $result cell] | $corner | $arc | $table | [dict get $record kind] |\
                [dict get $record slew] | [dict get $record load] | [ps [dict get $record table]] |\
                [ps [dict get $record simulated]] | [ps [dict get $record error]] |\
                [expr {$share eq "" ? "none" : [format %.2f [expr {100 * $share}]]}] |"
        }
    }
    return "[join $lines \n]\n"
}
