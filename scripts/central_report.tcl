#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set configuration [file join $root signoff central.toml]

proc fail {message} {
    puts stderr "central_report: $message"
    exit 1
}

if {$argc != 2} {
    puts stderr "usage: tclsh scripts/central_report.tcl VALUES_CSV REPORT_MD"
    exit 2
}
set values_path [file normalize [lindex $argv 0]]
set report_path [file normalize [lindex $argv 1]]

# Path from the project's root where it lies inside it
proc shown {path} {
    set prefix $::root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "no file [shown $path]"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# CONFIGURATION
# The cells of [library], the limits file that the configuration includes, and its corners and
# spec rows.
source [file join $root tech limits.tcl]
if {[catch {
    set cells [limits::cells $configuration]
    set top [lindex [limits::tables $configuration "no file [shown $configuration]"] 1]
    if {![dict exists $top include]} {
        error "[shown $configuration] includes no limits file"
    }
    set limits_path [file join $root [dict get $top include]]
    set corners [limits::corners $limits_path]
    set rows [dict create]
    foreach row [limits::named $limits_path "no file [shown $limits_path]" spec] {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "[shown $limits_path]: a \[\[spec\]\] has no $key"
            }
        }
        dict set rows [dict get $row name] $row
    }
} message]} {
    fail $message
}

# ROWS OF THE BUILT CELLS
# Band rows of every built cell, and ratio rows of every function built in both the fast and the
# mixed flavour, each with the corners it is judged at.
set bands [dict create]
set ratios [dict create]
dict for {name row} $rows {
    if {[dict exists $row stretch] && [dict get $row stretch]} {
        continue
    }
    set judged [dict keys $corners]
    if {[dict exists $row corners]} {
        set judged [dict get $row corners]
    }
    set figure [dict get $row figure]
    if {[regexp {^edges\.(\w+)_band_pct$} $figure -> cell] && $cell in $cells} {
        foreach corner $judged {
            dict set bands $cell $corner $name
        }
    } elseif {[regexp {^flavours\.(\w+)_(leak|delay)_ratio$} $figure -> function kind]
            && "imvt_f__$function" in $cells && "imvt_m__$function" in $cells} {
        foreach corner $judged {
            dict set ratios $function $kind $corner $name
        }
    }
}
if {![dict size $bands]} {
    fail "[shown $limits_path] has no band row for any cell of [shown $configuration]"
}

# VALUES
set values [dict create]
set lines [split [string trimright [read_text $values_path] \n] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "[shown $values_path] line 1: '[lindex $lines 0]' is not the header row,where,value,unit,netlist"
}
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    set fields [split $line ,]
    lassign $fields name corner value
    if {[llength $fields] != 5 || ![regexp {^\w+$} $name] || ![dict exists $corners $corner]
            || ![string is double -strict $value]} {
        fail "[shown $values_path] line $number: '$line' is not row,where,value,unit,netlist with a corner and a number"
    }
    if {[dict exists $values $name $corner]} {
        fail "[shown $values_path] line $number: row $name at $corner is given twice"
    }
    dict set values $name $corner $value
}

proc row_value {name corner} {
    if {![dict exists $::values $name $corner]} {
        fail "[shown $::values_path] has no value of row $name at $corner"
    }
    return [dict get $::values $name $corner]
}

# BENCH LOGS
# Rise, fall, leakage and input capacitance are printed by the benches without rows of their
# own, so they are read from the run logs that signoff keeps beside values.csv.
set spec_folder [file dirname $values_path]
proc figures {bench corner} {
    set path [file join $::spec_folder $bench $corner run.log]
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {![regexp {^(\w+) = (.*)$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            fail "[shown $path]: $name is '$value', not a number"
        }
        if {[dict exists $figures $name]} {
            fail "[shown $path]: $name is printed twice"
        }
        dict set figures $name $value
    }
    return [list $path $figures]
}

proc figure {log name} {
    lassign $log path figures
    if {![dict exists $figures $name]} {
        fail "[shown $path] has no figure $name"
    }
    return [dict get $figures $name]
}

# FIGURES OF EACH CORNER
# The band that the log prints must be the row's value, so that both files come from one run.
set results [dict create]
dict for {corner setting} $corners {
    set edges [figures edges $corner]
    set flavours [figures flavours $corner]
    foreach cell $cells {
        if {![dict exists $bands $cell]} {
            continue
        }
        set band [figure $edges ${cell}_band_pct]
        if {[dict exists $bands $cell $corner]} {
            set name [dict get $bands $cell $corner]
            set judged [row_value $name $corner]
            if {abs($judged - $band) > 1e-4 * max(abs($judged), 1e-3)} {
                fail "[shown [lindex $edges 0]]: ${cell}_band_pct is $band but [shown $::values_path] gives $judged for $name at $corner"
            }
            dict set results $corner $cell limit [dict get $rows $name]
        }
        dict set results $corner $cell rise [figure $edges ${cell}_rise_ps]
        dict set results $corner $cell fall [figure $edges ${cell}_fall_ps]
        dict set results $corner $cell band $band
        dict set results $corner $cell leakage [figure $flavours ${cell}_leak_pw]
        set capacitances {}
        dict for {name value} [lindex $edges 1] {
            if {[regexp "^${cell}_(\\w+)_cap_ff\$" $name -> pin]} {
                lappend capacitances $pin $value
            }
        }
        if {![llength $capacitances]} {
            fail "[shown [lindex $edges 0]] has no figure ${cell}_PIN_cap_ff"
        }
        dict set results $corner $cell capacitances $capacitances
    }
}

# RUN
# signoff run writes values.csv under build/signoff/NAME/spec and its report.json beside spec.
set run_folder [file dirname $spec_folder]
set report_json [file join $run_folder report.json]
if {[file tail $spec_folder] ne "spec" || ![file isfile $report_json]} {
    fail "[shown $values_path] is not in the spec folder of a signoff run (no [shown $report_json])"
}
set json [read_text $report_json]
if {![regexp {"verdict":\s*"([A-Z]+)"} $json -> verdict]} {
    fail "[shown $report_json] has no verdict"
}
if {![regexp {"not_run":\s*\[([^\]]*)\]} $json -> left_out]} {
    fail "[shown $report_json] has no not_run list"
}
set left_out [regexp -all -inline {[a-z_]+} $left_out]
set command "signoff run signoff/[file tail $run_folder].toml"
set date [clock format [file mtime $values_path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
    fail "git gives no commit in $root: $commit"
}
set excluded {}
if {[string first $root/ $report_path] == 0} {
    set excluded [list ":(exclude)[shown $report_path]"]
}
if {[catch {exec git -C $root status --porcelain -- . {*}$excluded} changes]} {
    fail "git status fails in $root: $changes"
}
set tree [expr {$changes eq "" ? "from a clean tree" : "with uncommitted changes in the tree"}]

# TEXT
proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    return [join $parts ", "]
}

proc met {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return "not met"
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return "not met"
    }
    return met
}

proc flavour_name {cell} {
    switch -glob -- $cell {
        imvt_f__* {return fast}
        imvt_m__* {return mixed}
        imvt_s__* {return slow}
    }
    return other
}

proc listing {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

set functions [dict create]
foreach cell [dict keys $bands] {
    regsub {^imvt_[a-z]__} $cell {} function
    dict lappend functions $function "$cell ([flavour_name $cell])"
}
set described [lmap {function flavours} $functions {
    format "%s as %s" $function [listing $flavours]
}]
set others [lmap cell $cells {
    if {[dict exists $bands $cell]} continue
    set cell
}]

set out {}
lappend out "# Central cells" ""
set holding "The central configuration holds [join $described {; }]"
if {[llength $others]} {
    append holding ", with [listing $others], which have no logic"
}
lappend out "$holding. The figures come from the edges and flavours benches (benches/edges.sp and\
    benches/flavours.sp), which signoff runs in ngspice at every corner on the netlists that\
    signoff extract writes, with the kit's combined models."
lappend out ""
set run "The figures below were made by `$command` on $date, which ended SIGNOFF $verdict."
if {[llength $left_out]} {
    append run " That run left out [join $left_out {, }]."
}
append run " This note was written at commit $commit, $tree."
lappend out $run ""
lappend out "Each delay runs from 50% of the input to 50% of the output, with a straight input\
    ramp of 0.1 ns from 20 to 80% and a 10 fF load, and is the worst over side states. The band\
    of an arc is abs(rise - fall) / max(rise, fall) of its worst rise and fall, and a cell's band\
    is the worst over its arcs. Mean leakage is the supply voltage times the supply current at\
    DC with the inputs at the rails, averaged over every input vector. Input capacitance is the\
    charge drawn from the input source over a full edge divided by the swing, rise and fall\
    averaged, with the 10 fF load on the output, and the largest over side states."
lappend out ""
lappend out "| corner | process | supply | temperature |" "|---|---|---|---|"
dict for {corner setting} $corners {
    lappend out [format "| %s | %s | %.2f V | %s C |" $corner [dict get $setting section] \
        [dict get $setting supply] [dict get $setting temperature]]
}

lappend out "" "## Cells" ""
lappend out "| corner | cell | worst rise (ps) | worst fall (ps) | band (%) | band limit (%) | band met | mean leakage (pW) | input capacitance (fF) |"
lappend out "|---|---|---|---|---|---|---|---|---|"
set missed {}
dict for {corner cell_results} $results {
    dict for {cell result} $cell_results {
        set limit ""
        set status ""
        if {[dict exists $result limit]} {
            set row [dict get $result limit]
            set limit [limit_text $row]
            set status [met $row [dict get $result band]]
            if {$status ne "met"} {
                lappend missed [format "%s has a band of %.1f%% at %s (%s)" $cell \
                    [dict get $result band] $corner $limit]
            }
        }
        set capacitance [join [lmap {pin value} [dict get $result capacitances] {
            format "%s %.2f" $pin $value
        }] ", "]
        lappend out [format "| %s | %s | %.1f | %.1f | %.1f | %s | %s | %.1f | %s |" $corner $cell \
            [dict get $result rise] [dict get $result fall] [dict get $result band] $limit \
            $status [dict get $result leakage] $capacitance]
    }
}

if {[dict size $ratios]} {
    lappend out "" "## Mixed against fast" ""
    lappend out "The leakage ratio is the mixed cell's mean leakage over the fast cell's, and the\
        delay ratio the mixed cell's worst arc (the larger of its worst rise and worst fall) over\
        the fast cell's."
    lappend out ""
    lappend out "| corner | function | leakage ratio | limit | met | delay ratio | limit | met |"
    lappend out "|---|---|---|---|---|---|---|---|"
    dict for {corner setting} $corners {
        dict for {function kinds} $ratios {
            set cells_of_line [list $corner $function]
            foreach kind {leak delay} {
                if {![dict exists $kinds $kind $corner]} {
                    lappend cells_of_line "" "" ""
                    continue
                }
                set name [dict get $kinds $kind $corner]
                set row [dict get $rows $name]
                set value [row_value $name $corner]
                set status [met $row $value]
                lappend cells_of_line [format %.3f $value] [limit_text $row] $status
                if {$status ne "met"} {
                    lappend missed [format "%s has a %s ratio of %.3f at %s (%s)" $function \
                        [expr {$kind eq "leak" ? "leakage" : "delay"}] $value $corner [limit_text $row]]
                }
            }
            lappend out "| [join $cells_of_line { | }] |"
        }
    }
}

lappend out "" "## Rows not met" ""
if {[llength $missed]} {
    foreach line $missed {
        lappend out "- $line."
    }
} else {
    lappend out "Every row above is met."
}

# OUTPUT
file mkdir [file dirname $report_path]
set handle [open $report_path.tmp w]
puts $handle [join $out \n]
close $handle
file rename -force $report_path.tmp $report_path
puts "central_report: wrote [shown $report_path]"
