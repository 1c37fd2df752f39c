package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches sizing choice.tcl]

set work [file join $root build tests sizing_cross]
file delete -force $work
file mkdir $work

# REPORT FIGURES
# The figures of each flavour's pick in reports/CELL_sizing.md: the pick's assignment from the
# last table under "Chosen sizes", then its row under "Assignments", as
# flavour cell -> corner -> {rise fall band leakage} in ps, percent and pA.
proc table_rows {lines section head} {
    set inside 0
    set columns {}
    set rows {}
    foreach line $lines {
        if {[string match "## *" $line]} {
            set inside [expr {$line eq "## $section"}]
            set columns {}
            continue
        }
        if {!$inside || [string index $line 0] ne "|" || [string match |---* $line]} {
            if {[string index $line 0] ne "|"} {
                set columns {}
            }
            continue
        }
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {![llength $columns]} {
            if {[lindex $cells 0] eq $head} {
                set columns $cells
            }
            continue
        }
        set row [dict create]
        foreach column $columns cell $cells {
            dict set row $column $cell
        }
        lappend rows $row
    }
    return $rows
}

proc report_figures {path} {
    set lines [split [limits::read_text $path "no sizing report $path"] \n]
    set picks [dict create]
    foreach row [table_rows $lines "Chosen sizes" cell] {
        if {[dict exists $row assignment] && [dict exists $row sites]} {
            dict set picks [dict get $row cell] [dict get $row assignment]
        }
    }
    set assignments [dict create]
    foreach row [table_rows $lines Assignments assignment] {
        dict set assignments [lindex [dict get $row assignment] end] $row
    }
    set result [dict create]
    dict for {name code} $picks {
        if {![dict exists $assignments $code]} {
            error "$path has no row '$code' under Assignments"
        }
        set row [dict get $assignments $code]
        set leakages [split [dict get $row "leakage tt / ss (pA)"] /]
        foreach corner $::sizing::corners leakage $leakages {
            dict set result $name $corner [dict create rise [dict get $row "$corner rise (ps)"] \
                fall [dict get $row "$corner fall (ps)"] band [dict get $row "$corner band (%)"] \
                leakage [string trim $leakage]]
        }
    }
    if {![dict size $result]} {
        error "$path gives no pick under Chosen sizes"
    }
    return $result
}

# DECK
# The second simulation runs each schematic's own netlist, as xschem exports it, with pulse
# sources, .meas lines and a 1 ps step, apart from the engine's generated deck and its loops.
# Side inputs sit at the level that lets the pin through, and leakage comes from one instance per
# cell whose inputs step through every vector.
proc deck {cells corner} {
    set setting [dict get $::sizing::corner_settings $corner]
    set supply [dict get $setting supply]
    set half [expr {$supply / 2.0}]
    set edge [expr {$char::spec_slew * 1e-9 / ([char::threshold high] - [char::threshold low])}]
    set lines [list "second simulation of the sizing picks at $corner" \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice [dict get $setting section]" \
        ".temp [dict get $setting temperature]" ".options [limits::spice_options $::sizing::configuration]" \
        "VDD vdd 0 $supply"]
    set leakage {}
    foreach cell $cells {
        set netlist [file join $::root build netlist $cell.spice]
        if {![file isfile $netlist]} {
            error "no netlist $netlist: run make netlists first"
        }
        lappend lines ".include $netlist"
        set function [char::function_of $cell]
        set inputs [dict get $function inputs]
        set ports [char::ports $netlist $cell]
        foreach pin $inputs {
            set id ${cell}_$pin
            set nodes [lmap port $ports {
                expr {$port eq $pin ? "in_$id" : $port in $inputs ? "vdd" : $port in {VPWR VPB} ? "vdd"
                    : $port in {VGND VNB} ? "0" : "y_$id"}
            }]
            lappend lines "V$id in_$id 0 PULSE(0 $supply 0.3n $edge $edge 2n 6n)" "X$id $nodes $cell" \
                "C$id y_$id 0 [expr {[char::spec_load $cell] * 1e3}]f" \
                ".meas tran fall_$id trig v(in_$id) val=$half rise=1 targ v(y_$id) val=$half fall=1" \
                ".meas tran rise_$id trig v(in_$id) val=$half fall=1 targ v(y_$id) val=$half rise=1"
        }
        set nodes [lmap port $ports {
            expr {$port in $inputs ? "l_${cell}_$port" : $port in {VPWR VPB} ? "p_$cell" : $port in {VGND VNB} ? "0"
                : "q_$cell"}
        }]
        lappend lines "VL$cell p_$cell 0 $supply" "XL$cell $nodes $cell"
        foreach pin $inputs {
            lappend lines "VL${cell}_$pin l_${cell}_$pin 0 0"
        }
        set index 0
        foreach vector [char::vectors $inputs] {
            dict for {pin value} $vector {
                lappend leakage "alter VL${cell}_$pin dc=[expr {$value ? $supply : 0}]"
            }
            lappend leakage "op" "let current = -i(VL$cell)" "echo \"leakage $cell $index \$&current\"" "destroy all"
            incr index
        }
    }
    lappend lines ".control" "set num_threads=1" "tran 1p 4.5n" {*}$leakage "quit" ".endc" ".end"
    set path [file join $::work sizing_cross_$corner.sp]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc start {cells corner} {
    set path [deck $cells $corner]
    set folder [file join $::work $corner]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set channel [open |[list ngspice -b $path 2>@1] r]
    cd $here
    return $channel
}

proc finish {channel cells corner} {
    set output [read $channel]
    set handle [open [file join $::work sizing_cross_$corner.log] w]
    puts $handle $output
    close $handle
    if {[catch {close $channel} message]} {
        error "ngspice failed at $corner: $message"
    }
    if {[regexp -line {^.*(?:[Ee]rror|Transient op started).*$} $output line]} {
        error "ngspice at $corner: $line"
    }
    set figures [dict create]
    foreach cell $cells {
        set inputs [dict get [char::function_of $cell] inputs]
        set rise 0.0
        set fall 0.0
        set band 0.0
        foreach pin $inputs {
            set id [string tolower ${cell}_$pin]
            foreach edge {rise fall} {
                if {![regexp -line "^${edge}_$id\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
                    error "ngspice gave no $edge for $cell pin $pin at $corner"
                }
                set $edge.$pin $value
            }
            set arc_band [expr {100.0 * ([set rise.$pin] - [set fall.$pin]) / max([set rise.$pin], [set fall.$pin])}]
            if {abs($arc_band) > abs($band)} {
                set band $arc_band
            }
            set rise [expr {max($rise, [set rise.$pin] * 1e12)}]
            set fall [expr {max($fall, [set fall.$pin] * 1e12)}]
        }
        set total 0.0
        set count [llength [char::vectors $inputs]]
        for {set index 0} {$index < $count} {incr index} {
            if {![regexp -line "^leakage $cell $index (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
                error "ngspice gave no leakage for $cell vector $index at $corner"
            }
            set total [expr {$total + $value}]
        }
        dict set figures $cell [dict create rise $rise fall $fall band $band leakage [expr {1e12 * $total / $count}]]
    }
    return $figures
}

proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

# SECOND SIMULATION
set reported [dict create]
foreach cell [dict keys $sizing::cells] {
    set reported [dict merge $reported [report_figures [file join reports ${cell}_sizing.md]]]
}
set cells [dict keys $reported]
set runs {}
foreach corner $sizing::corners {
    lappend runs $corner [start $cells $corner]
}
set simulated [dict create]
foreach {corner channel} $runs {
    dict set simulated $corner [finish $channel $cells $corner]
}

# Delays within 2% catch a factor of two and a swapped edge wherever rise and fall differ by more
# than 4%, which the report shows for every pick. The fast inverter at tt keeps the names the
# test had before nand3_1 joined.
foreach cell $cells {
    foreach corner $sizing::corners {
        set ours [dict get $simulated $corner $cell]
        set theirs [dict get $reported $cell $corner]
        set suffix [expr {$cell eq "imvt_f__inv_1" && $corner eq "tt" ? "" : "-$cell-$corner"}]
        test cross-rise$suffix "$corner worst rise of $cell within 2%" -body {
            near [dict get $ours rise] [dict get $theirs rise] 0.02
        } -result 1
        test cross-fall$suffix "$corner worst fall of $cell within 2%" -body {
            near [dict get $ours fall] [dict get $theirs fall] 0.02
        } -result 1
        test cross-band$suffix "$corner band of $cell within 0.5 points, same sign" -body {
            expr {abs([dict get $ours band] - [dict get $theirs band]) <= 0.5
                && [dict get $ours band] * [dict get $theirs band] > 0}
        } -result 1
        test cross-leakage$suffix "mean $corner leakage of $cell within 5%" -body {
            near [dict get $ours leakage] [dict get $theirs leakage] 0.05
        } -result 1
        puts [format "second simulation of %s at %s: rise %.1f ps, fall %.1f ps, band %+.1f%%, leakage %.3g pA;\
            report: %s %s %s %s" $cell $corner [dict get $ours rise] [dict get $ours fall] [dict get $ours band] \
            [dict get $ours leakage] [dict get $theirs rise] [dict get $theirs fall] [dict get $theirs band] \
            [dict get $theirs leakage]]
    }
}

test cross-row-missing "a report without the pick's row fails" -body {
    report_figures [file join tests cases sizing_reports cross_no_row.md]
} -returnCodes error -match glob -result "*cross_no_row.md has no row 'L/H' under Assignments"

test cross-report-missing "a missing report fails" -body {
    report_figures [file join reports nokit_1_sizing.md]
} -returnCodes error -match glob -result "no sizing report *nokit_1_sizing.md"

test cross-netlist-missing "a missing netlist fails" -body {
    deck imvt_f__nokit_1 tt
} -returnCodes error -match glob -result "no netlist *imvt_f__nokit_1.spice: run make netlists first"

cleanupTests
