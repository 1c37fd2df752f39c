#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]

# A folder given on the command line receives the reports in place of reports/, so that the build
# can be compared with the committed files. A netlist given as CELL=PATH stands in for the fast
# flavour's export of that cell.
set out [file join $root build sizing update]
set reports [file join $root reports]
set netlists [dict create]
foreach argument $argv {
    if {[regexp {^([a-z0-9_]+)=(.+)$} $argument -> cell path]} {
        dict set netlists $cell [file normalize $path]
    } elseif {![info exists given]} {
        set given [file normalize $argument]
        set out $given
        set reports $given
    } else {
        puts stderr "usage: tclsh benches/sizing/sizing.tcl \[FOLDER\] \[CELL=NETLIST ...\]"
        exit 2
    }
}
set work [file join $out runs]
set table [file join $out results.txt]

proc fail {message} {
    puts stderr "sizing: $message"
    exit 1
}

if {[catch {source [file join $root benches sizing engine.tcl]} error]} {
    fail "benches/sizing/engine.tcl does not load: $error"
}
if {[catch {source [file join $root benches sizing report.tcl]} error]} {
    fail "benches/sizing/report.tcl does not load: $error"
}

# TOPOLOGIES
set cells [dict keys $sizing::cells]
set topologies [dict create]
foreach cell $cells {
    set path [file join $root build netlist [sizing::flavour_cell $cell fast].spice]
    if {[dict exists $netlists $cell]} {
        set path [dict get $netlists $cell]
    }
    if {[catch {sizing::topology $cell $path} topology]} {
        fail $topology
    }
    dict set topologies $cell $topology
}
file delete -force $work
file mkdir $work

# SEARCH
# rows holds every measured candidate, held_rows the schematics' own sizings, and history the new
# candidates of each family per round.
set rows {}
set held_rows {}
set history [dict create]
set round 0

proc measured {cell code class} {
    set points {}
    foreach row [sizing::figures [sizing::rows_of $::rows $cell $code]] {
        if {[sizing::family_class $cell $code [dict get $row sizing]] eq $class} {
            set sizing [dict get $row sizing]
            lappend points [list [sizing::ratio $sizing] [dict get $row centring] $sizing]
        }
    }
    return $points
}

# The schematics' own sizings are measured beside the candidates of a round but kept apart from
# them, so that they never take part in a pick.
proc run {candidates {references {}}} {
    incr ::round
    if {[catch {sizing::run_round $::round [concat $candidates $references] $::work} result]} {
        fail $result
    }
    lappend ::rows {*}[lrange $result 0 [expr {[llength $candidates] - 1}]]
    lappend ::held_rows {*}[lrange $result [llength $candidates] end]
    foreach candidate $candidates {
        lassign $candidate topology code sizing
        set cell [dict get $topology cell]
        set key [list $cell $code [sizing::family_class $cell $code $sizing]]
        set count [expr {[dict exists $::history $key $::round] ? [dict get $::history $key $::round] : 0}]
        dict set ::history $key $::round [incr count]
    }
}

# SCHEMATICS
proc shape {topology} {
    lmap {side entry} [dict get $topology sides] {list $side [dict get $entry kind] [dict get $entry inputs]}
}

# What each flavour's exported schematic holds, measured in the round where the other flavours
# start, so that the report can set it beside the pick.
set held [dict create]
set references {}
foreach cell $cells {
    set shape [shape [dict get $topologies $cell]]
    foreach flavour {fast mixed slow} {
        set name [sizing::flavour_cell $cell $flavour]
        set path [file join $root build netlist $name.spice]
        if {$flavour eq "fast"} {
            set path [dict get $topologies $cell path]
        }
        if {![file exists $path]} {
            dict set held $cell $flavour [list missing "no exported netlist $path"]
            continue
        }
        if {[catch {
            set topology [sizing::topology $cell $path $flavour]
            if {[shape $topology] ne $shape} {
                error "$name: its device groups differ from those of [sizing::flavour_cell $cell fast]"
            }
            sizing::held $topology
        } found]} {
            dict set held $cell $flavour [list unread $found]
            continue
        }
        dict set held $cell $flavour [list read {*}$found]
        lappend references [list [dict get $topologies $cell] {*}$found]
    }
}

# ROUNDS
# The fast flavour's search runs first. The other flavours start in its last round, aiming at the
# capacitance of the fast pick as its earlier rounds estimate it, and aim at the fast pick's own
# capacitance from the next round on.
set last [expr {$sizing::fast_rounds + $sizing::other_rounds - 1}]
for {set step 1} {$step <= $last} {incr step} {
    set candidates {}
    set fast_step $step
    set other_step [expr {$step - $sizing::fast_rounds + 1}]

    # FAST
    if {$fast_step <= $sizing::fast_rounds} {
        foreach cell $cells {
            set topology [dict get $topologies $cell]
            set code [lindex [sizing::assignments $topology] 0]
            if {[catch {sizing::fast_family $cell $code} family]} {
                fail $family
            }
            dict for {class members} $family {
                foreach sizing [sizing::next_candidates $members [measured $cell $code $class] \
                        [expr {$fast_step == 1}] 0] {
                    lappend candidates [list $topology $code $sizing]
                }
            }
        }
    }

    # SLOW AND MIXED AT THE FAST CAPACITANCE
    if {$other_step >= 1} {
        foreach cell $cells {
            set topology [dict get $topologies $cell]
            set codes [sizing::assignments $topology]
            if {[catch {
                set fast_rows [sizing::figures [sizing::rows_of $rows $cell [lindex $codes 0]]]
                set prior [sizing::fit_model $topology $fast_rows {}]
                if {$other_step == 1} {
                    set target [sizing::estimated_target $topology [lindex $codes 0] $fast_rows $prior]
                } else {
                    set target [sizing::targets_of [sizing::pick $fast_rows]]
                }
            } error]} {
                fail $error
            }
            foreach code [lrange $codes 1 end] {
                if {[catch {
                    set own [sizing::figures [sizing::rows_of $rows $cell $code]]
                    set model [sizing::fit_model $topology $own $prior]
                    set family [sizing::capacitance_family $topology $code $model $target]
                } error]} {
                    fail $error
                }
                dict for {class members} $family {
                    foreach sizing [sizing::next_candidates $members [measured $cell $code $class] \
                            [expr {$other_step == 1}] $sizing::ratio_step] {
                        lappend candidates [list $topology $code $sizing]
                    }
                }
            }
        }
    }

    if {$other_step == 1} {
        run $candidates $references
    } elseif {[llength $candidates]} {
        run $candidates
    }
}

# RESULT TABLE
set lines [list "# Measured by tclsh benches/sizing/sizing.tcl, every candidate of every round" \
    "# [join $sizing::table_head] and per pin rise, fall (s) and capacitance (F), mean leakage (A)"]
foreach row $rows {
    foreach corner $sizing::corners {
        lappend lines [sizing::table_line [dict get $row cell] [dict get $row name] [dict get $row sizing] \
            $corner [dict get $row $corner]]
    }
}
file mkdir $out
set handle [open $table.tmp w]
puts $handle [join $lines \n]
close $handle
file rename -force $table.tmp $table

# CHOICE AND REPORTS
if {[catch {sizing::choose_table $table} result]} {
    fail "$table: $result"
}
set figures [sizing::figures [sizing::read_table $table]]
set held_figures [sizing::figures $held_rows]
foreach cell $cells {
    set path [file join $reports ${cell}_sizing.md]
    set context [dict create cell $cell topology [dict get $topologies $cell] result [dict get $result $cell] \
        rows [sizing::rows_of $figures $cell] held [dict get $held $cell] \
        held_rows [sizing::rows_of $held_figures $cell] rounds $round \
        history [dict filter $history script {key value} {expr {[lindex $key 0] eq $cell}}]]
    if {[catch {sizing::write_report $path $context} misses]} {
        fail "$path: $misses"
    }
    foreach miss $misses {
        puts "miss: $cell: $miss"
    }
    puts "sizing: wrote $path"
}
