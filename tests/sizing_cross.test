package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set work [file join $root build tests sizing_cross]
file delete -force $work
file mkdir $work

# REPORT ROW
proc report_row {assignment} {
    set handle [open reports/inv_1_sizing.md]
    set lines [split [read $handle] \n]
    close $handle
    set inside 0
    foreach line $lines {
        if {[string match "## Assignments*" $line]} {
            set inside 1
        } elseif {[string match "## *" $line]} {
            set inside 0
        }
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {$inside && [lindex $cells 0] eq $assignment} {
            return $cells
        }
    }
    error "reports/inv_1_sizing.md has no row '$assignment' under Assignments"
}

# DECK
# The second simulation runs the schematic's own netlist, as xschem exports it, with a pulse
# source, .meas lines and a 1 ps step, apart from the sizing driver's deck and its loop.
proc deck {cell corner supply temperature} {
    set netlist [file join $::root build netlist $cell.spice]
    if {![file isfile $netlist]} {
        error "no netlist $netlist: run make netlists first"
    }
    set lines [list "second simulation of $cell at $corner" \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
        ".include $netlist" ".temp $temperature" "VDD vdd 0 $supply" "C1 y 0 10f" \
        "X1 a 0 0 vdd vdd y $cell"]

    # 20 to 80% in 0.1 ns, so rail to rail in 0.1 / 0.6 ns
    set edge [expr {0.1e-9 / 0.6}]
    lappend lines "VA a 0 PULSE(0 $supply 0.3n $edge $edge 1.2n 4n)" \
        ".meas tran fall trig v(a) val=[expr {$supply / 2}] rise=1 targ v(y) val=[expr {$supply / 2}] fall=1" \
        ".meas tran rise trig v(a) val=[expr {$supply / 2}] fall=1 targ v(y) val=[expr {$supply / 2}] rise=1" \
        ".control" "set num_threads=1" "tran 1p 3n" \
        "alter VA dc=0" "op" "let low = -vdd#branch" {echo "low = $&low"} \
        "alter VA dc=$supply" "op" "let high = -vdd#branch" {echo "high = $&high"} \
        "quit" ".endc" ".end"
    set path [file join $::work $cell.$corner.sp]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc simulate {cell corner supply temperature} {
    set path [deck $cell $corner $supply $temperature]
    set here [pwd]
    cd $::work
    set status [catch {exec ngspice -b $path 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on $path: $output"
    }
    set figures [dict create]
    foreach {name pattern} {fall {^fall\s*=\s*(\S+)} rise {^rise\s*=\s*(\S+)} low {^low = (\S+)$} high {^high = (\S+)$}} {
        if {![regexp -line $pattern $output -> value] || ![string is double -strict $value]} {
            error "ngspice gave no $name for $cell at $corner"
        }
        dict set figures $name $value
    }
    dict set figures leakage [expr {([dict get $figures low] + [dict get $figures high]) / 2.0}]
    return $figures
}

proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

set row [report_row fast]
set figures [simulate imvt_f__inv_1 tt 1.8 25]
set rise_ps [expr {[dict get $figures rise] * 1e12}]
set fall_ps [expr {[dict get $figures fall] * 1e12}]
set band [expr {100.0 * ($rise_ps - $fall_ps) / max($rise_ps, $fall_ps)}]
set leakage_pa [expr {[dict get $figures leakage] * 1e12}]

test cross-rise "tt rise delay of the fast inverter within 2%" -body {
    near $rise_ps [lindex $row 6] 0.02
} -result 1
test cross-fall "tt fall delay of the fast inverter within 2%" -body {
    near $fall_ps [lindex $row 7] 0.02
} -result 1
test cross-band "tt band of the fast inverter within 0.5 points, same sign" -body {
    expr {abs($band - [lindex $row 8]) <= 0.5 && $band * [lindex $row 8] > 0}
} -result 1
test cross-leakage "mean tt leakage of the fast inverter within 5%" -body {
    near $leakage_pa [lindex $row 12] 0.05
} -result 1
test cross-row-missing "a report without the row fails" -body {
    report_row nokit
} -returnCodes error -match glob -result "*has no row 'nokit'*"

puts "second simulation: rise $rise_ps ps, fall $fall_ps ps, band $band %, leakage $leakage_pa pA; report: [lrange $row 6 8] [lindex $row 12]"

cleanupTests
