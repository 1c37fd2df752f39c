#!/usr/bin/env tclsh

package require json

set root [file normalize [file join [file dirname [info script]] ..]]
set run_name central
set configuration [file join $root signoff $run_name.toml]
set cell_table [file join $root char cells.tcl]
set code [lmap path {scripts/central_report.tcl char/char.tcl char/grids.tcl tech/limits.tcl tech/template.tcl} {
    file join $root $path
}]

proc fail {message} {
    puts stderr "central_report: $message"
    exit 1
}

if {$argc != 2} {
    puts stderr "usage: tclsh scripts/central_report.tcl RUN_FOLDER REPORT_MD"
    exit 2
}
set run_folder [file normalize [lindex $argv 0]]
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

proc listing {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc verb {items singular plural} {
    expr {[llength $items] == 1 ? $singular : $plural}
}

proc same {first second} {
    expr {abs($first - $second) <= 1e-4 * max(abs($first), abs($second), 1e-3)}
}

# CELL TABLE
if {[catch {source [file join $root char char.tcl]} message]} {
    fail "char/char.tcl and the cell table cannot be read: $message"
}

# RUN RECORD
# signoff run writes report.json at the top of the run folder and values.csv under spec.
if {![file isdirectory $run_folder]} {
    fail "[shown $run_folder] is not the folder of a signoff run"
}
set report_json [file join $run_folder report.json]
set json [read_text $report_json]
if {![regexp {^\s*\{} $json] || ![json::validate $json]
        || [catch {json::many-json2dict $json} records] || [llength $records] != 1} {
    fail "[shown $report_json] is not one JSON object"
}
set record [lindex $records 0]
foreach key {name verdict release not_run figures checks inputs} {
    if {![dict exists $record $key]} {
        fail "[shown $report_json] has no $key"
    }
}
set name [dict get $record name]
if {$name ne $run_name} {
    fail "[shown $report_json] is the record of the run named '$name', not $run_name"
}
set verdict [dict get $record verdict]
if {$verdict ni {PASS OPEN PARTIAL FAIL ERROR}} {
    fail "[shown $report_json] gives the verdict '$verdict', which is not one of signoff's"
}
set release [dict get $record release]
if {$release ni {true false}} {
    fail "[shown $report_json] gives release as '$release', not true or false"
}
set left_out [dict get $record not_run]
foreach check $left_out {
    if {![regexp {^\w+$} $check]} {
        fail "[shown $report_json] gives '$check' in not_run, which is not a check name"
    }
}
set inputs [dict get $record inputs]
if {[catch {dict size $inputs} count] || !$count} {
    fail "[shown $report_json] lists no inputs"
}
dict for {path sum} $inputs {
    if {[file pathtype $path] ne "relative" || [string index $path 0] eq "~"
            || ".." in [file split $path] || ![regexp {^[0-9a-f]{64}$} $sum]} {
        fail "[shown $report_json] gives the input '$path' as '$sum', not a path in the project and its sha256"
    }
}

# INPUTS AGAINST THE TREE
# The run's figures are those of the tree only if every file that the run read is still as it
# was, so a file changed or gone since stops the report.
set differing {}
dict for {path sum} $inputs {
    set full [file join $root $path]
    if {![file isfile $full]} {
        lappend differing "gone: $path"
        continue
    }
    if {[catch {exec -ignorestderr sha256sum -b -- $full} line]} {
        fail "sha256sum fails on $path: $line"
    }
    if {![regexp {^\\?([0-9a-f]{64}) } $line -> now]} {
        fail "sha256sum gives '$line' for $path"
    }
    if {$now ne $sum} {
        lappend differing "changed: $path"
    }
}
if {[llength $differing]} {
    fail "[llength $differing] of the [dict size $inputs] inputs of [shown $report_json]\
        [verb $differing differs differ] from the tree, so its figures are not those of the files now (run signoff again):\n  [join $differing "\n  "]"
}

# CONFIGURATION
# The cells of [library], the limits file that the configuration includes, its corners and spec
# rows, and the decks of the edges and flavours benches.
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
    set decks [dict create]
    foreach bench [limits::named $configuration "no file [shown $configuration]" bench] {
        if {[dict exists $bench name] && [dict exists $bench deck]} {
            dict set decks [dict get $bench name] [dict get $bench deck]
        }
    }
    foreach bench {edges flavours} {
        if {![dict exists $decks $bench]} {
            error "[shown $configuration] has no \[\[bench\]\] named $bench with a deck"
        }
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

# SPEC POINT
# The conditions are those of the cell table, and the bench decks must apply them: the rail to
# rail ramp that the slew and thresholds give, the delay threshold, and each cell's own load.
if {[catch {
    set slew $char::spec_slew
    set thresholds [lmap threshold {low delay high} {char::threshold $threshold}]
    set ramp [char::ramp $slew]
    set loads [dict create]
    foreach cell [dict keys $bands] {
        dict set loads $cell [char::spec_load $cell]
    }
} message]} {
    fail "the cell table gives no spec point: $message"
}

# A SPICE number with its scale suffix, or an empty string
proc spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        return ""
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    if {[string match meg* $suffix]} {
        set scale 1e6
    } elseif {[string match mil* $suffix]} {
        set scale 25.4e-6
    } else {
        set scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
        set letter [string index $suffix 0]
        if {[dict exists $scales $letter]} {
            set scale [dict get $scales $letter]
        }
    }
    return [expr {$number * $scale}]
}

# The captures of the one line of a deck that matches pattern
proc only_line {path text pattern form} {
    set width [expr {[lindex [regexp -about $pattern] 0] + 1}]
    set found [regexp -all -inline -line $pattern $text]
    if {![llength $found]} {
        fail "[shown $path] has no line '$form'"
    }
    if {[llength $found] > $width} {
        fail "[shown $path] has more than one line '$form'"
    }
    return [lrange $found 1 end]
}

# DECKS
dict for {bench deck} $decks {
    if {$bench ni {edges flavours}} {
        continue
    }
    if {![dict exists $inputs $deck]} {
        fail "the $bench deck $deck is not among the inputs of [shown $report_json]"
    }
    set path [file join $root $deck]
    set text [read_text $path]

    lassign [only_line $path $text {^\.param ramp\s*=\s*(\{[^\}]*\}|\S+)\s*$} ".param ramp=EXPRESSION"] expression
    set expression [string trim $expression "{}"]
    set arithmetic ""
    foreach token [regexp -all -inline {[0-9.]+(?:[eE][-+]?[0-9]+)?[a-zA-Z]*|[a-zA-Z_]\w*|[-+*/()]|\s+|.} $expression] {
        if {[string is space $token] || $token in {+ - * / ( )}} {
            append arithmetic $token
            continue
        }
        set number [spice_number $token]
        if {$number eq ""} {
            fail "[shown $path]: '$token' in the ramp $expression is not a SPICE number"
        }
        append arithmetic $number
    }
    if {[catch {expr $arithmetic} seconds] || ![string is double -strict $seconds]} {
        fail "[shown $path]: the ramp $expression is not a number"
    }
    if {![same [expr {$seconds * 1e9}] $ramp]} {
        fail "[shown $path] ramps the input from rail to rail in [format %.6g [expr {$seconds * 1e9}]] ns,\
            but a slew of $slew ns from [lindex $thresholds 0] to [lindex $thresholds 2] of the supply\
            in the cell table takes [format %.6g $ramp] ns"
    }

    lassign [only_line $path $text {^let half = supply\s*([*/])\s*(\S+)\s*$} "let half = supply / NUMBER"] operator factor
    if {![string is double -strict $factor] || $factor == 0} {
        fail "[shown $path]: the delay threshold is supply $operator $factor, not a share of the supply"
    }
    set share [expr {$operator eq "/" ? 1.0 / $factor : double($factor)}]
    if {![same $share [lindex $thresholds 1]]} {
        fail "[shown $path] times delays at [format %.6g $share] of the supply, but the cell table's delay threshold is [lindex $thresholds 1]"
    }

    lassign [only_line $path $text {^setcs arcs = \((.*)\)\s*$} "setcs arcs = ( CELL PIN OUTPUT ... )"] arcs
    if {![llength $arcs] || [llength $arcs] % 3} {
        fail "[shown $path]: the arcs ($arcs) are not cell, pin and output triples"
    }
    set covered {}
    foreach {cell pin output} $arcs {
        lappend covered $cell
        if {![dict exists $loads $cell]} {
            continue
        }
        set found {}
        foreach line [split $text \n] {
            if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]
                    && [lsort [list $first $second]] eq [lsort [list 0 $output]]} {
                lappend found $value
            }
        }
        if {[llength $found] != 1} {
            fail "[shown $path] has [llength $found] capacitors from $output to ground, not one"
        }
        set farads [spice_number [lindex $found 0]]
        set wanted [dict get $loads $cell]
        if {$farads eq "" || ![same [expr {$farads * 1e15}] [expr {$wanted * 1e3}]]} {
            fail "[shown $path] loads $output of $cell with [lindex $found 0], but the cell table gives $wanted pF"
        }
    }
    foreach cell [dict keys $loads] {
        if {$cell ni $covered} {
            fail "[shown $path] has no arc of $cell"
        }
    }
}

# VALUES
set spec_folder [file join $run_folder spec]
set values_path [file join $spec_folder values.csv]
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

# VALUES AGAINST THE RECORD
# report.json gives each spec row once (the judged value), so values.csv must hold it at some
# corner, and every row of values.csv must be in report.json, so that both come from one run.
set figures [dict get $record figures]
if {[catch {dict size $figures}]} {
    fail "[shown $report_json]: figures is not a JSON object"
}
dict for {key value} $figures {
    if {![regexp {^spec\.(\w+)$} $key -> name]} {
        continue
    }
    if {![string is double -strict $value]} {
        fail "[shown $report_json] gives $key as '$value', not a number"
    }
    if {![dict exists $values $name]} {
        fail "[shown $report_json] gives $key = $value, but [shown $values_path] has no row $name"
    }
    set matched 0
    dict for {corner given} [dict get $values $name] {
        if {[same $given $value]} {
            set matched 1
        }
    }
    if {!$matched} {
        fail "[shown $report_json] gives $key = $value, but [shown $values_path] gives [dict get $values $name]"
    }
}
foreach name [dict keys $values] {
    if {![dict exists $figures spec.$name]} {
        fail "[shown $values_path] has row $name, which [shown $report_json] does not give"
    }
}

# BENCH LOGS
# Rise, fall, leakage and input capacitance are printed by the benches without rows of their
# own, so they are read from the run logs that signoff keeps beside values.csv.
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
            if {![same $judged $band]} {
                fail "[shown [lindex $edges 0]]: ${cell}_band_pct is $band but [shown $::values_path] gives $judged for $name at $corner"
            }
            dict set results $corner $cell limit $name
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

# GIT
# The inputs under build/ are not held by git, and the configuration, the limits file and the
# cell table are read now without being among the run's inputs, so the report says which files
# are as committed.
proc git {args} {
    if {[catch {exec -ignorestderr git -C $::root {*}$args} output]} {
        fail "git $args fails in $::root: $output"
    }
    return $output
}

set top_level [git rev-parse --show-toplevel]
if {[file normalize $top_level] ne $root} {
    fail "$root is not the top of a git work tree (git finds [file normalize $top_level])"
}
set commit [git rev-parse --short HEAD]
set tracked [dict create]
foreach path [split [git ls-files -z] \0] {
    dict set tracked $path 1
}
set changed [dict create]
foreach path [split [git diff --no-ext-diff --name-only -z HEAD --] \0] {
    dict set changed $path 1
}

proc held {paths} {
    set state [dict create committed {} changed {} untracked {}]
    foreach path $paths {
        if {![dict exists $::tracked $path]} {
            dict lappend state untracked $path
        } elseif {[dict exists $::changed $path]} {
            dict lappend state changed $path
        } else {
            dict lappend state committed $path
        }
    }
    return $state
}

set read [list [shown $configuration] [shown $limits_path] [shown $cell_table]]
set own_code [lmap path $code {shown $path}]
set inputs_held [held [dict keys $inputs]]
set read_held [held [concat $read $own_code]]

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

proc percent {share} {
    format %g [expr {$share * 100}]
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

set command "signoff run [shown $configuration]"
if {$release} {
    append command " --release"
}

set out {}
lappend out "# Central cells" ""

set run "This report was generated by scripts/central_report.tcl from the signoff run in\
    [shown $run_folder], of `$command`, which ended SIGNOFF $verdict."
if {[llength $left_out]} {
    append run " That run left out [listing $left_out]."
}
append run " `make report` writes it again, so edits belong in the script."
lappend out $run ""

set state "When it was generated, each of the [dict size $inputs] files that the run read (the\
    inputs of its report.json) had the sha256 that the run recorded."
set committed [concat [dict get $inputs_held committed] [dict get $inputs_held changed]]
if {[llength $committed]} {
    append state " Git holds [llength $committed] of them"
    if {[llength [dict get $inputs_held changed]]} {
        append state ", of which [listing [dict get $inputs_held changed]]\
            [verb [dict get $inputs_held changed] differs differ] from commit $commit."
    } else {
        append state ", as committed at $commit."
    }
}
set untracked [dict get $inputs_held untracked]
if {[llength $untracked]} {
    set outside [lsearch -all -inline -not -glob $untracked build/*]
    append state " [expr {[llength $committed] ? "The other" : "All"}] [llength $untracked]\
        [verb $untracked "is not" "are not"] held by git"
    if {[llength $outside]} {
        append state ", and of them [listing $outside] [verb $outside "lies" "lie"] outside build/."
    } else {
        append state " and [verb $untracked "lies" "lie"] under build/."
    }
}
lappend out $state ""

set also "The report also read the configuration, its limits file and the cell table ([listing $read]),\
    which the run does not list among its inputs, and its own code ([listing $own_code])."
set read_changed [dict get $read_held changed]
set read_untracked [dict get $read_held untracked]
if {![llength $read_changed] && ![llength $read_untracked]} {
    append also " All of these are as committed at $commit."
} else {
    set parts {}
    if {[llength $read_changed]} {
        lappend parts "[listing $read_changed] [verb $read_changed differs differ] from commit $commit"
    }
    if {[llength $read_untracked]} {
        lappend parts "[listing $read_untracked] [verb $read_untracked "is not" "are not"] held by git"
    }
    append also " Of these, [join $parts {, and }]."
}
lappend out $also ""

set bench_names [dict keys $decks]
lappend out "The central configuration holds [join $described {; }][expr {[llength $others]
    ? ", with [listing $others], which [verb $others has have] no logic" : ""}]. The figures come from the\
    [listing {edges flavours}] benches ([listing [lmap bench {edges flavours} {dict get $decks $bench}]]),\
    which signoff runs in ngspice at every corner on the netlists that signoff extract writes,\
    with the kit's combined models. They are read from the run's spec/values.csv and the bench\
    logs spec/BENCH/CORNER/run.log, and the limits from [shown $limits_path]."
lappend out ""

lassign [lmap share $thresholds {percent $share}] low delay high
lappend out "The conditions are those of the cell table, which the bench decks were checked to\
    apply. Each delay runs from $delay% of the input to $delay% of the output, with a straight\
    input ramp of $slew ns from $low to $high% and the cell's load of the table below on the\
    output, and is the worst over side states. The band of an arc is abs(rise - fall) / max(rise,\
    fall) of its worst rise and fall, and a cell's band is the worst over its arcs. Mean leakage\
    is the supply voltage times the supply current at DC with the inputs at the rails, averaged\
    over every input vector. Input capacitance is the charge drawn from the input source over a\
    full edge divided by the swing, rise and fall averaged, with the cell's load on the output,\
    and the largest over side states."
lappend out ""
lappend out "| corner | process | supply | temperature |" "|---|---|---|---|"
dict for {corner setting} $corners {
    lappend out [format "| %s | %s | %.2f V | %s C |" $corner [dict get $setting section] \
        [dict get $setting supply] [dict get $setting temperature]]
}

# Verdicts of each row at each corner, held against the run's own below
set verdicts [dict create]

lappend out "" "## Cells" ""
lappend out "| corner | cell | load (fF) | worst rise (ps) | worst fall (ps) | band (%) | band limit (%) | band met | mean leakage (pW) | input capacitance (fF) |"
lappend out "|---|---|---|---|---|---|---|---|---|---|"
set missed {}
dict for {corner cell_results} $results {
    dict for {cell result} $cell_results {
        set limit ""
        set status ""
        if {[dict exists $result limit]} {
            set name [dict get $result limit]
            set row [dict get $rows $name]
            set limit [limit_text $row]
            set status [met $row [dict get $result band]]
            dict lappend verdicts $name $status
            if {$status ne "met"} {
                lappend missed [format "%s has a band of %.1f%% at %s (%s)" $cell \
                    [dict get $result band] $corner $limit]
            }
        }
        set capacitance [join [lmap {pin value} [dict get $result capacitances] {
            format "%s %.2f" $pin $value
        }] ", "]
        lappend out [format "| %s | %s | %g | %.1f | %.1f | %.1f | %s | %s | %.1f | %s |" $corner \
            $cell [expr {[dict get $loads $cell] * 1000}] [dict get $result rise] \
            [dict get $result fall] [dict get $result band] $limit $status \
            [dict get $result leakage] $capacitance]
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
                dict lappend verdicts $name $status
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

# VERDICTS AGAINST THE RUN
# The limits file is not among the run's inputs, so a row judged otherwise than the run judged
# it means that its limit has changed since the run.
set checks [dict get $record checks]
if {[catch {dict get $checks spec items} items]} {
    fail "[shown $report_json] has no items of the spec check"
}
set run_verdicts [dict create]
foreach item $items {
    if {[catch {dict get $item name} name] || [catch {dict get $item status} status]} {
        fail "[shown $report_json]: an item of the spec check has no name or status"
    }
    if {$status ni {pass fail}} {
        fail "[shown $report_json]: the spec item $name has the status '$status', not pass or fail"
    }
    dict set run_verdicts $name $status
}
dict for {name statuses} $verdicts {
    if {![dict exists $run_verdicts $name]} {
        fail "[shown $report_json] has no spec item $name"
    }
    set status [expr {"not met" in $statuses ? "fail" : "pass"}]
    if {[dict get $run_verdicts $name] ne $status} {
        fail "the run judged $name '[dict get $run_verdicts $name]', but by the limits of\
            [shown $limits_path] now it is '$status', so the limits have changed since the run"
    }
}

# OUTPUT
file mkdir [file dirname $report_path]
set handle [open $report_path.tmp w]
puts $handle [join $out \n]
close $handle
file rename -force $report_path.tmp $report_path
puts "central_report: wrote [shown $report_path]"
