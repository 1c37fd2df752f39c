package require tcltest
namespace import ::tcltest::*
configure {*}$argv

namespace eval ::grids_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases grids]
    variable scratch [file join $root build tests grids]
}
foreach file {char.tcl verilog.tcl refine.tcl} {
    uplevel #0 [list source [file join $::grids_test::root char $file]]
}

# HELPERS
proc ::grids_test::folder {name} {
    variable scratch
    set path [file join $scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc ::grids_test::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A stand-in measurement: the figure of every point from an expression of s (slew) and l (load),
# with the calls kept, so that a test sees which points were asked for.
proc ::grids_test::measure {expression slews loads} {
    variable calls
    lappend calls [list $slews $loads]
    set values [dict create]
    foreach s $slews {
        foreach l $loads {
            dict set values [list $s $l] [expr $expression]
        }
    }
    return [dict create {tt A-Y cell_rise} $values]
}

# Values of one table on a grid, all equal, with some points replaced
proc ::grids_test::flat {slews loads value {replace {}}} {
    set values [dict create]
    foreach s $slews {
        foreach l $loads {
            dict set values [list [char::number $s] [char::number $l]] $value
        }
    }
    return [dict merge $values $replace]
}

proc ::grids_test::step {slews loads replace} {
    set values [flat [char::dense $slews] [char::dense $loads] 0.1 $replace]
    set step [char::refine_step $slews $loads [dict create table $values]]
    return [list [dict get $step failures] [dict get $step slews] [dict get $step loads]]
}

# A cell without a committed grid is refined from its starting grid, on the points given. Its
# spec load of 10 fF joins the drive's starting loads.
test grids-deck-new-cell "a deck at given points for a cell that has no grid yet" -body {
    set setting [dict create section tt supply 1.8 temperature 25]
    set lines [split [char::deck imvt_f__inv_2 tt $setting [file join $::grids_test::cases inv_2.spice] \
        {0.01 0.1} {0.001 0.02 0.16}] \n]
    list [catch {char::grid_of imvt_f__inv_2} message] $message [llength [lsearch -all -regexp $lines {^Xcell_}]] \
        [lsearch -inline -regexp $lines {^foreach s }] [dict get [char::start_grid imvt_f__inv_2] loads]
} -result {1 {imvt_f__inv_2: no grid in char/grids.tcl, run make grids} 3 {foreach s 0.01 0.1} {0.001 0.005 0.01 0.02 0.06 0.16}}

# MIDPOINTS
test grids-midpoints "midpoints of an axis, and the axis with them" -body {
    list [char::midpoints {0.01 0.04 0.1}] [char::dense {0.0005 0.0025 0.01}]
} -result {{0.025 0.07} {0.0005 0.0015 0.0025 0.00625 0.01}}

# KNOWN CURVATURE
# 0.1 + |s - 0.4| + 10 |l - 0.03| is bilinear on each cell of a grid that holds its two kinks. On
# slews {0.1 0.7} and loads {0.01 0.05} each kink lies at a midpoint, where the table is 0.3 ns
# too slow, so the first round adds slew 0.4 and load 0.03. The second round finds every
# midpoint on the table and stops.
test grids-known-curvature "refinement adds the kinks of a known curve and then stops" -body {
    set ::grids_test::calls {}
    set result [char::refine stand_in {slews {0.1 0.7} loads {0.01 0.05}} \
        [list ::grids_test::measure {0.1 + abs($s - 0.4) + 10 * abs($l - 0.03)}] 100]
    list [dict get $result slews] [dict get $result loads] [dict get $result rounds] $::grids_test::calls \
        [format %.3f [dict get $result worst {tt A-Y cell_rise} excess]]
} -result {{0.1 0.4 0.7} {0.01 0.03 0.05} 2 {{{0.1 0.4 0.7} {0.01 0.03 0.05}} {{0.1 0.25 0.4 0.55 0.7} {0.01 0.02 0.03 0.04 0.05}}} 0.000}

test grids-linear "a bilinear figure keeps the starting grid after one round" -body {
    set ::grids_test::calls {}
    set result [char::refine stand_in {slews {0.1 0.7} loads {0.01 0.05}} \
        [list ::grids_test::measure {0.1 + 2 * $s + 30 * $l + 50 * $s * $l}] 100]
    list [dict get $result slews] [dict get $result loads] [dict get $result rounds]
} -result {{0.1 0.7} {0.01 0.05} 1}

# LIMITS OF A MIDPOINT
# Slews {0.1 0.7} on flat loads: the table gives its flat value at slew 0.4, and the figure there
# sets the error. Against 0.10201 ns the table is 1.97% fast and against 0.10205 ns 2.01%, both by
# over 1 ps. Against 0.04 ns a table of 0.03899 ns is 1.01 ps fast and 0.03901 ns is 0.99 ps fast,
# both by over 2%.
foreach {name table simulated failures} {
    share-within 0.1 0.10201 0
    share-past 0.1 0.10205 1
    ps-past 0.03899 0.04 1
    ps-within 0.03901 0.04 0
} {
    test grids-limit-$name "a midpoint $name of 2% or 1 ps" -body {
        set values [::grids_test::flat {0.1 0.4 0.7} {0.01 0.05} $table \
            [dict create {0.4 0.01} $simulated {0.4 0.05} $simulated]]
        set step [char::refine_step {0.1 0.7} {0.01 0.05} [dict create table \
            [dict merge $values [::grids_test::flat {0.1 0.4 0.7} {0.03} $table [dict create {0.4 0.03} $simulated]]]]]
        list [expr {[dict get $step failures] > 0}] [dict get $step slews] [dict get $step loads]
    } -result [list $failures [expr {$failures ? {0.1 0.4 0.7} : {0.1 0.7}}] {0.01 0.05}]
}

test grids-limit-negative "an error the other way is judged alike" -body {
    lindex [::grids_test::step {0.1 0.7} {0.01 0.05} {{0.4 0.01} 0.09795}] 0
} -result 1

# CENTRES
# A centre that fails while every edge midpoint holds splits both gaps. Where one edge midpoint
# is off within its limit, the centre splits that edge's gap alone, whichever axis it is.
test grids-centre-both "a failed centre with exact edges splits both gaps" -body {
    ::grids_test::step {0.1 0.7} {0.01 0.05} {{0.4 0.03} 0.12}
} -result {1 {0.1 0.4 0.7} {0.01 0.03 0.05}}

foreach {name replace result} {
    slew {{0.4 0.03} 0.12 {0.4 0.01} 0.1015} {1 {0.1 0.4 0.7} {0.01 0.05}}
    load {{0.4 0.03} 0.12 {0.1 0.03} 0.1015} {1 {0.1 0.7} {0.01 0.03 0.05}}
} {
    test grids-centre-$name "a failed centre splits the gap of its worse edge, the $name axis" -body {
        ::grids_test::step {0.1 0.7} {0.01 0.05} $replace
    } -result $result
}

# WORST MIDPOINT
foreach {name first second} {
    first 0.103 0.1015
    last 0.1015 0.103
} {
    test grids-worst-$name "the worst midpoint of a table is kept, worse one $name" -body {
        set values [::grids_test::flat {0.1 0.25 0.4 0.55 0.7} {0.01 0.03 0.05} 0.1 \
            [dict create {0.25 0.01} $first {0.55 0.01} $second]]
        set step [char::refine_step {0.1 0.4 0.7} {0.01 0.05} [dict create table $values]]
        set worst [dict get $step worst table]
        list [dict get $step failures] [dict get $worst slew] [dict get $worst load] [dict get $worst simulated]
    } -result [list 1 [expr {$name eq "first" ? 0.25 : 0.55}] 0.01 0.103]
}

# BUDGET
# 0.1 + s^2 on slews {0 1.6}, flat in load. A gap of h leaves the table h^2/4 ns slow at its
# midpoint m, which holds where that is within 1 ps or 2% of 0.1 + m^2.
#   round 1: h 1.6, 0.64 ns at 0.8 fails
#   round 2: h 0.8, 0.16 ns at 0.4 and 1.2 fail
#   round 3: h 0.4, 0.04 ns fails at 0.2, 0.6 and 1.0 (3.6%) and holds at 1.4 (1.94%), so 8 slews;
#            each failed gap fails at both loads and at its centre, 9 midpoints
#   round 4: h 0.2, 0.01 ns fails at 0.1, 0.3 and 0.5 (2.86%), so 11 slews
#   round 5: h 0.1, 2.5 ps fails at 0.05 (2.44%) and 0.15 (2.04%), so 13 slews
#   round 6: h 0.05, 0.625 ps holds everywhere
test grids-budget "a grid past its budget of points fails" -body {
    char::refine stand_in {slews {0 1.6} loads {0.01 0.05}} [list ::grids_test::measure {0.1 + $s * $s}] 12
} -returnCodes error -result {stand_in: after round 3 the grid needs 8 slews by 2 loads, 16 points, past the budget of 12 points (9 midpoints failed)}

test grids-budget-met "the same curve within a larger budget" -body {
    set result [char::refine stand_in {slews {0 1.6} loads {0.01 0.05}} [list ::grids_test::measure {0.1 + $s * $s}] 26]
    list [dict get $result slews] [dict get $result rounds]
} -result {{0 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.8 1 1.2 1.6} 6}

# MISSING OR GARBLED MIDPOINTS
test grids-missing-midpoint "a table without one midpoint fails, naming it" -body {
    set values [::grids_test::flat {0.1 0.4 0.7} {0.01 0.03 0.05} 0.1]
    char::refine_step {0.1 0.7} {0.01 0.05} [dict create {tt A-Y cell_rise} [dict remove $values {0.4 0.03}]]
} -returnCodes error -result {tt A-Y cell_rise: no figure at slew 0.4 ns, load 0.03 pF}

test grids-garbled-midpoint "a midpoint that is no number fails, naming it" -body {
    set values [::grids_test::flat {0.1 0.4 0.7} {0.01 0.03 0.05} 0.1 {{0.4 0.01} nan}]
    char::refine_step {0.1 0.7} {0.01 0.05} [dict create {tt A-Y cell_rise} $values]
} -returnCodes error -result {tt A-Y cell_rise: the figure at slew 0.4 ns, load 0.01 pF is 'nan', not a number}

test grids-no-tables "a measurement without tables fails" -body {
    char::refine stand_in {slews {0.1 0.7} loads {0.01 0.05}} [list apply {{slews loads} {return {}}}] 100
} -returnCodes error -result {stand_in: the measurement gave no table}

# A log of the dense grid that lacks one midpoint's record
test grids-log-missing-midpoint "a simulation log without a midpoint's record fails" -body {
    set grid [dict create slews {0.04 0.07 0.1} loads {0.01} spec_slew 0.1 spec_load 0.01]
    char::parse_log [::grids_test::read_text [file join $::grids_test::cases missing_midpoint.txt]] imvt_f__inv_1 \
        [char::function_of imvt_f__inv_1] $grid
} -returnCodes error -result {imvt_f__inv_1 arc A:Y:0 at slew 0.07 ns, load 0.01 pF: no record}

# RESULTS AND REPORT
proc ::grids_test::result {cell} {
    return [dict create cell $cell slews {0.01 0.1 1.5} loads {0.0005 0.01 0.08} rounds 2 budget 144 \
        worst [dict create {tt A-Y cell_rise} [dict create kind centre gap {0 1} slew 0.055 load 0.045 \
            table 0.2 simulated 0.199 error 0.001 share 0.005025 excess 0.25]]]
}

test grids-file "the grids file reads back as the results' grids" -body {
    set path [file join [::grids_test::folder file] grids.tcl]
    set handle [open $path w]
    puts -nonewline $handle [char::grids_file [list [::grids_test::result imvt_f__inv_1] \
        [::grids_test::result imvt_s__inv_1]] 0123abc]
    close $handle
    namespace eval ::grids_test::read {}
    namespace eval ::grids_test::read [list source $path]
    list [lindex [split [::grids_test::read_text $path] \n] 0] [dict keys $::grids_test::read::char::grids] \
        [dict get $::grids_test::read::char::grids imvt_s__inv_1]
} -result {{# Generated by char/refine.tcl (make grids) at commit 0123abc; do not edit.} {imvt_f__inv_1 imvt_s__inv_1} {slews {0.01 0.1 1.5} loads {0.0005 0.01 0.08}}}

foreach {name text message} {
    garbled "cell imvt_f__inv_1 slews \{0.1" {*/garbled.tcl is not a refinement result of char/refine.tcl}
    no-worst "cell imvt_f__inv_1 slews {0.1} loads {0.01} rounds 1 budget 144" {*/no-worst.tcl is not a refinement result of char/refine.tcl: no worst}
} {
    test grids-result-$name "a refinement result that is $name fails" -body {
        set path [file join [::grids_test::folder result] $name.tcl]
        set handle [open $path w]
        puts $handle $text
        close $handle
        char::read_result $path
    } -returnCodes error -match glob -result $message
}

test grids-result-missing "a missing refinement result fails" -body {
    char::read_result [file join $::grids_test::cases nokit.tcl]
} -returnCodes error -match glob -result {no refinement result */nokit.tcl}

# THE RUN'S COMMIT
proc ::grids_test::tree {name} {
    set tree [::grids_test::folder $name]
    foreach file {a.txt grids.tcl} {
        set handle [open [file join $tree $file] w]
        puts $handle one
        close $handle
    }
    exec git -C $tree init -q
    exec git -C $tree -c user.name=test -c user.email=test@localhost add a.txt grids.tcl
    exec git -C $tree -c user.name=test -c user.email=test@localhost commit -q -m one
    return $tree
}

proc ::grids_test::change {tree file} {
    set handle [open [file join $tree $file] w]
    puts $handle two
    close $handle
}

test grids-commit-clean "a tree without changes names its commit" -body {
    set tree [::grids_test::tree clean]
    expr {[char::run_commit $tree grids.tcl] eq [exec git -C $tree rev-parse --short HEAD]}
} -result 1

test grids-commit-output "a changed output of make grids still names the commit" -body {
    set tree [::grids_test::tree output]
    ::grids_test::change $tree grids.tcl
    expr {[char::run_commit $tree grids.tcl] eq [exec git -C $tree rev-parse --short HEAD]}
} -result 1

test grids-commit-changed "a changed input refuses to name the commit" -body {
    set tree [::grids_test::tree changed]
    ::grids_test::change $tree a.txt
    char::run_commit $tree grids.tcl
} -returnCodes error -match glob -result {the tree differs from commit *, so the run can't be named by it: *a.txt}

# MAKE GRIDS
# The recipe of make grids on one cell with a budget that its first round passes, which stops it
# there: 9 slews by 9 loads, as the starting grid of five slews and five loads gains every midpoint.
test grids-make "make grids runs the refinement and stops at its budget" -body {
    set runs [::grids_test::folder make]
    set status [catch {exec make -C $::grids_test::root grids GRID_CELLS=imvt_f__inv_1 GRID_BUDGET=30 \
        GRID_RUNS=$runs GRID_FILE=$runs/grids.tcl GRID_REPORT=$runs/grids.md 2>@1} output]
    list $status [regexp -inline -line {^char: imvt_f__inv_1: after round 1 .*$} $output] \
        [file exists $runs/imvt_f__inv_1.tcl] [file exists $runs/grids.tcl]
} -match glob -result {1 {{char: imvt_f__inv_1: after round 1 the grid needs 9 slews by 9 loads, 81 points, past the budget of 30 points (* midpoints failed)}} 0 0}

test grids-make-budget "a point budget that is no whole number fails" -body {
    set status [catch {exec tclsh [file join $::grids_test::root char run.tcl] refine imvt_f__inv_1 \
        [file join $::grids_test::cases nokit.spice] [file join [::grids_test::folder budget] out.tcl] 1e2 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {char: the point budget '1e2' is not a whole number of points}}

# THE COMMITTED GRIDS
# Every logic cell of the configurations has a grid, and reports/grids.md gives the same indices
# and a worst midpoint within 2% or 1 ps for each of its tables.
proc ::grids_test::report_rows {section} {
    variable root
    set text [read_text [file join $root reports grids.md]]
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "## *" $line]} {
            set inside [expr {$line eq "## $section"}]
        } elseif {$inside && [regexp {^\| [a-z]} $line] && ![string match "| cell |*" $line]} {
            lappend rows [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
        }
    }
    return $rows
}

set ::grids_test::logic {}
foreach cell [exec make -s -C $::grids_test::root cells] {
    if {[dict size [dict get [char::function_of $cell] outputs]]} {
        lappend ::grids_test::logic $cell
    }
}

test grids-committed-cells "every logic cell has a committed grid, and no other cell" -body {
    list [lsort [dict keys $char::grids]] [lsort [lmap row [::grids_test::report_rows Grids] {lindex $row 0}]]
} -result [list [lsort $::grids_test::logic] [lsort $::grids_test::logic]]

foreach row [::grids_test::report_rows Grids] {
    lassign $row cell slews loads
    test grids-committed-$cell "reports/grids.md gives the committed grid of $cell" -body {
        list [regexp -all -inline {[^, ]+} $slews] [regexp -all -inline {[^, ]+} $loads]
    } -result [list [dict get $char::grids $cell slews] [dict get $char::grids $cell loads]]
}

test grids-committed-tables "reports/grids.md gives four tables per arc and corner of every cell" -body {
    set counts [dict create]
    foreach row [::grids_test::report_rows "Worst midpoint of each table"] {
        dict incr counts [lindex $row 0]
    }
    lmap cell [lsort $::grids_test::logic] {list $cell [dict get $counts $cell]}
} -result [lmap cell [lsort $::grids_test::logic] {
    list $cell [expr {4 * [llength [char::arcs [char::function_of $cell]]] * 2}]
}]

foreach row [::grids_test::report_rows "Worst midpoint of each table"] {
    lassign $row cell corner arc table kind slew load table_ps ngspice_ps error_ps share
    test grids-committed-holds-$cell-$corner-$arc-$table "the worst midpoint of $cell $corner $arc $table holds" -body {
        expr {abs($error_ps) <= 1 || ($share ne "none" && abs($share) <= 2)}
    } -result 1
}

cleanupTests
