package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases benches]
set work [file join $root build tests benches]
file delete -force $work

# Delays of the switch inverters are R times 10 fF times ln 2, and ngspice resolves the switching
# instant to within the bench's 1 ps step.
set load 10e-15
set step_ps 1.0

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc switch_delay_ps {ohms} {
    expr {$ohms * $::load * log(2) * 1e12}
}

proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance}
}

# PLAIN RUNS
# Each run has a folder of its own, because ngspice writes its BSIM4 warnings into the working
# folder. Returns the exit status and the output.
proc run_ngspice {name text} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder $name.sp]
    write_text $path $text
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $path 2>@1} output]
    cd $here
    write_text [file join $folder $name.out] $output
    return [list $status $output]
}

# Figures printed as "name = number", as signoff reads them
proc printed {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "$name is printed twice"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "$name is '$value', not a number"
    }
    return $value
}

# BENCH ON STAND-INS
# The deck as signoff runs it: its title line, then the supply, the temperature and the cells,
# then the rest of the deck. The stand-ins need no models.
proc bench_text {bench stand_in {arcs {}}} {
    set lines [split [read_text [file join $::root benches $bench.sp]] \n]
    set text [join [list [lindex $lines 0] ".param vdd=1.8" ".temp 25" \
        ".include [file join $::cases switch_inverter.spice]" \
        ".include [file join $::cases $stand_in.spice]"] \n]
    append text \n [join [lrange $lines 1 end] \n]
    if {$arcs ne ""} {
        set text [with_arcs $text {*}$arcs]
    }
    return $text
}

# The deck with its ARCS section and its cell and arc lists replaced, keeping its measuring part
proc with_arcs {text instances cells arcs} {
    if {![regexp {^(.*\n\* ARCS\n)(.*?)(\n\.control\n.*)$} $text -> head section tail]} {
        error "the deck has no ARCS section before .control"
    }
    set count 0
    incr count [regsub -line {^setcs cells = .*$} $tail "setcs cells = ( $cells )" tail]
    incr count [regsub -line {^setcs arcs = .*$} $tail "setcs arcs = ( $arcs )" tail]
    if {$count != 2} {
        error "the deck has no setcs lines for cells and arcs"
    }
    return "$head[join $instances \n]\n$tail"
}

proc bench_run {bench stand_in {arcs {}}} {
    set name ${bench}_$stand_in
    if {$arcs ne ""} {
        append name _[lindex $arcs 1]
    }
    lassign [run_ngspice $name [bench_text $bench $stand_in $arcs]] status output
    return [list $status $output [printed $output]]
}

proc bench_figures {bench stand_in} {
    lassign [bench_run $bench $stand_in] status output figures
    if {$status} {
        error "ngspice failed on $bench with $stand_in: $output"
    }
    return $figures
}

# Rise, fall and band of each cell, each printed band against one worked from the printed rise
# and fall, and the rise and fall against those of the stand-in's resistors
proc edge_check {stand_in ohms} {
    set figures [bench_figures edges $stand_in]
    set problems {}
    foreach {cell up down} $ohms {
        set rise [figure $figures ${cell}_rise_ps]
        set fall [figure $figures ${cell}_fall_ps]
        set band [figure $figures ${cell}_band_pct]
        set worked [expr {100.0 * abs($rise - $fall) / max($rise, $fall)}]
        if {![near $band $worked 1e-3]} {
            lappend problems "$cell band $band, from rise $rise and fall $fall $worked"
        }
        if {![near $rise [switch_delay_ps $up] $::step_ps]} {
            lappend problems "$cell rise $rise, [switch_delay_ps $up] from $up ohms"
        }
        if {![near $fall [switch_delay_ps $down] $::step_ps]} {
            lappend problems "$cell fall $fall, [switch_delay_ps $down] from $down ohms"
        }
        set expected [expr {100.0 * abs($up - $down) / max($up, $down)}]
        if {![near $band $expected 0.5]} {
            lappend problems "$cell band $band, [format %.2f $expected] from its resistors"
        }
        lappend problems [list $cell [expr {$rise > $fall ? "rise" : "fall"}]]
    }
    return $problems
}

# CELLS OF THE CONFIGURATION
# Every cell of signoff/central.toml with a flavour prefix has logic, and each bench must list it
# and instantiate it.
proc logic_cells {} {
    set text [read_text [file join $::root signoff central.toml]]
    if {![regexp {\ncells = \[([^\]]*)\]} $text -> listed]} {
        error "signoff/central.toml has no \[library\] cells"
    }
    lsearch -all -inline -regexp [regexp -all -inline {[A-Za-z0-9_]+} $listed] {^imvt_[fms]__}
}

foreach bench {edges flavours} {
    test benches-cells-$bench "benches/$bench.sp lists and instantiates every cell with logic" -body {
        set text [read_text [file join $root benches $bench.sp]]
        if {![regexp -line {^setcs cells = \( (.*) \)$} $text -> listed]} {
            error "benches/$bench.sp has no cell list"
        }
        set problems {}
        foreach cell [logic_cells] {
            if {$cell ni $listed} {
                lappend problems "$cell is not listed"
            }
            if {![regexp -line "^X\\S* .* $cell\$" $text]} {
                lappend problems "$cell has no instance"
            }
        }
        return $problems
    } -result {}
}

# EDGES ON STAND-INS
test benches-edges-rise-slow "band from the printed rise and fall, the fast stand-in rising slower and the mixed one falling slower" -body {
    edge_check rise_slow {imvt_f__inv_1 12e3 8e3 imvt_m__inv_1 6e3 10e3 imvt_s__inv_1 10e3 9e3}
} -result {{imvt_f__inv_1 rise} {imvt_m__inv_1 fall} {imvt_s__inv_1 rise}}

test benches-edges-fall-slow "band from the printed rise and fall, the fast stand-in falling slower and the mixed one rising slower" -body {
    edge_check fall_slow {imvt_f__inv_1 8e3 12e3 imvt_m__inv_1 9e3 6e3 imvt_s__inv_1 10e3 11e3}
} -result {{imvt_f__inv_1 fall} {imvt_m__inv_1 rise} {imvt_s__inv_1 fall}}

test benches-edges-capacitance "input capacitance is the stand-in's input capacitor" -body {
    set figures [bench_figures edges rise_slow]
    lmap cell {imvt_f__inv_1 imvt_m__inv_1 imvt_s__inv_1} {
        format %.3f [figure $figures ${cell}_A_cap_ff]
    }
} -result {2.000 3.000 4.000}

# Pin A has two side states, one rising slower and one falling slower, and pin B a wider band, so
# the band of a cell is the worst over arcs of each arc's band, rise and fall taken worst over
# side states.
test benches-edges-worst-over-arcs "a cell's band is the worst arc's band, rise and fall worst over side states" -body {
    set instances {}
    foreach {output up down input} {two_A1 12k 8k 2f two_A2 9k 11k 3f two_B 6k 7k 1f} {
        lappend instances "VIN_$output in ${output}_in 0" \
            "X$output ${output}_in 0 0 vpwr vpwr $output switch_inverter up=$up down=$down input=$input" \
            "C$output $output 0 10f"
    }
    lassign [bench_run edges rise_slow [list $instances two {two A two_A1 two A two_A2 two B two_B}]] \
        status output figures
    list [near [figure $figures two_band_pct] [expr {100.0 / 7}] 0.5] \
        [near [figure $figures two_rise_ps] [switch_delay_ps 12e3] $::step_ps] \
        [near [figure $figures two_fall_ps] [switch_delay_ps 11e3] $::step_ps] \
        [format %.2f [figure $figures two_A_cap_ff]] [format %.2f [figure $figures two_B_cap_ff]]
} -result {1 1 1 3.00 1.00}

test benches-edges-non-inverting "a non-inverting arc is timed from the input edge of the same sense" -body {
    set instances [list "VIN_buffer_A in buffer_A_in 0" \
        "Xbuffer_A buffer_A_in 0 0 vpwr vpwr buffer_A switch_buffer up=12k down=8k" "Cbuffer_A buffer_A 0 10f"]
    lassign [bench_run edges rise_slow [list $instances buffer {buffer A buffer_A}]] status output figures
    list [near [figure $figures buffer_rise_ps] [switch_delay_ps 12e3] $::step_ps] \
        [near [figure $figures buffer_fall_ps] [switch_delay_ps 8e3] $::step_ps] \
        [near [figure $figures buffer_band_pct] [expr {100.0 / 3}] 0.5]
} -result {1 1 1}

test benches-edges-stuck "an output that never crosses half the supply leaves out its cell's figures" -body {
    lassign [bench_run edges stuck] status output figures
    list [dict exists $figures imvt_m__inv_1_band_pct] [dict exists $figures imvt_m__inv_1_rise_ps] \
        [dict exists $figures imvt_m__inv_1_fall_ps] \
        [regexp {error: the output of imvt_m__inv_1_A does not rise} $output] \
        [near [figure $figures imvt_f__inv_1_band_pct] [expr {100.0 / 3}] 0.5] [dict exists $figures imvt_s__inv_1_band_pct]
} -result {0 0 0 1 1 1}

test benches-edges-nand3 "a three-input stand-in gives each arc with its side inputs high, and its own band" -body {
    edge_check rise_slow {imvt_f__nand3_1 12e3 9e3 imvt_m__nand3_1 10e3 11e3 imvt_s__nand3_1 14e3 9e3}
} -result {{imvt_f__nand3_1 rise} {imvt_m__nand3_1 fall} {imvt_s__nand3_1 rise}}

test benches-edges-nand3-capacitance "each input of a three-input stand-in has its own capacitance" -body {
    set figures [bench_figures edges rise_slow]
    lmap pin {A B C} {format %.3f [figure $figures imvt_f__nand3_1_${pin}_cap_ff]}
} -result {2.000 2.000 2.000}

# FLAVOURS ON STAND-INS
# Leakage of a stand-in is 1.8 V times the mean of its currents with A low and A high.
proc flavour_check {stand_in ohms currents} {
    set figures [bench_figures flavours $stand_in]
    set problems {}
    foreach {cell up down} $ohms {low high} $currents {
        set worst [figure $figures ${cell}_worst_ps]
        if {![near $worst [switch_delay_ps [expr {max($up, $down)}]] $::step_ps]} {
            lappend problems "$cell worst arc $worst, not that of [expr {max($up, $down)}] ohms"
        }
        set leakage [figure $figures ${cell}_leak_pw]
        set worked [expr {1.8 * ($low + $high) / 2 * 1e12}]
        if {![near $leakage $worked [expr {1e-3 * $worked}]]} {
            lappend problems "$cell leakage $leakage pW, $worked from its currents"
        }
    }
    set fast_worst [figure $figures imvt_f__inv_1_worst_ps]
    set mixed_worst [figure $figures imvt_m__inv_1_worst_ps]
    set delay_ratio [figure $figures inv_1_delay_ratio]
    set worked [expr {double($mixed_worst) / $fast_worst}]
    if {![near $delay_ratio $worked 1e-4]} {
        lappend problems "delay ratio $delay_ratio, from the printed worst arcs $worked"
    }
    set leak_ratio [figure $figures inv_1_leak_ratio]
    set worked [expr {double([figure $figures imvt_m__inv_1_leak_pw]) / [figure $figures imvt_f__inv_1_leak_pw]}]
    if {![near $leak_ratio $worked 1e-4]} {
        lappend problems "leakage ratio $leak_ratio, from the printed leakages $worked"
    }
    lappend problems [format "delay %.2f leakage %.2f" $delay_ratio $leak_ratio]
    return $problems
}

test benches-flavours-rise-slow "worst arcs and mean leakage, the fast stand-in's worst arc a rise and the mixed one's a fall" -body {
    flavour_check rise_slow {imvt_f__inv_1 12e3 8e3 imvt_m__inv_1 6e3 10e3 imvt_s__inv_1 10e3 9e3} \
        {100e-12 20e-12 10e-12 50e-12 1e-12 3e-12}
} -result {{delay 0.83 leakage 0.50}}

test benches-flavours-fall-slow "worst arcs and mean leakage, the fast stand-in's worst arc a fall and the mixed one's a rise" -body {
    flavour_check fall_slow {imvt_f__inv_1 8e3 12e3 imvt_m__inv_1 9e3 6e3 imvt_s__inv_1 10e3 11e3} \
        {40e-12 40e-12 30e-12 2e-12 2e-12 1e-12}
} -result {{delay 0.75 leakage 0.40}}

# Leakage of a three-input stand-in is 1.8 V times the mean over its eight vectors, seven at low
# and the all-ones vector at high.
test benches-flavours-nand3 "worst arc and mean leakage over eight vectors of a three-input stand-in" -body {
    set figures [bench_figures flavours rise_slow]
    set problems {}
    foreach {cell worst low high} {imvt_f__nand3_1 12e3 8e-12 40e-12 imvt_m__nand3_1 11e3 2e-12 20e-12} {
        if {![near [figure $figures ${cell}_worst_ps] [switch_delay_ps $worst] $::step_ps]} {
            lappend problems "$cell worst arc [figure $figures ${cell}_worst_ps], not that of $worst ohms"
        }
        set worked [expr {1.8 * (7 * $low + $high) / 8 * 1e12}]
        if {![near [figure $figures ${cell}_leak_pw] $worked [expr {1e-3 * $worked}]]} {
            lappend problems "$cell leakage [figure $figures ${cell}_leak_pw] pW, $worked from its currents"
        }
    }
    lappend problems [format "delay %.2f leakage %.2f" [figure $figures nand3_1_delay_ratio] \
        [figure $figures nand3_1_leak_ratio]]
} -result {{delay 0.92 leakage 0.35}}

test benches-flavours-stuck "an output that never crosses half the supply leaves out the delay ratio" -body {
    lassign [bench_run flavours stuck] status output figures
    list [dict exists $figures inv_1_delay_ratio] [dict exists $figures imvt_m__inv_1_worst_ps] \
        [regexp {error: the output of imvt_m__inv_1_A does not fall} $output] \
        [dict exists $figures inv_1_leak_ratio]
} -result {0 0 1 1}

# SECOND SIMULATION
# The extracted cells at tt in a deck of their own: one input edge per instance with .meas trig
# and targ on a 0.5 ps step, and leakage from op with gmin at 1e-18 S. Each is compared with
# what signoff printed at tt for the same cells.
set fixture [file join $cases signoff_tt.txt]

proc signoff_figures {} {
    set lines [split [string trim [read_text $::fixture]] \n]
    if {![string match "# Printed by signoff sim *" [lindex $lines 0]]} {
        error "[file tail $::fixture] does not say in its first line which command printed it"
    }
    set figures [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\w+) tt: (.*)$} $line -> bench list]} {
            error "[file tail $::fixture]: '$line' is not a line of signoff sim"
        }
        foreach item [split $list ,] {
            if {[regexp {^\s*(\w+)=(\S+)$} $item -> name value] && [string is double -strict $value]} {
                dict set figures $bench.$name $value
            }
        }
    }
    return $figures
}

proc second_deck {cell} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        error "no $models"
    }
    set netlist [file join $::root build extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "no build/extracted/$cell.spice: run signoff extract signoff/central.toml"
    }
    set edge [expr {0.1e-9 / 0.6}]
    join [list "second simulation of $cell at tt" ".lib $models tt" ".include $netlist" ".temp 25" \
        ".option gmin=1e-18" "VDD vpwr 0 1.8" \
        "VFALL falling 0 PWL(0 1.8 0.1n 1.8 [expr {0.1e-9 + $edge}] 0)" \
        "XRISE falling 0 0 vpwr vpwr rising_output $cell" "CRISE rising_output 0 10f" \
        "VRISE rising 0 PWL(0 0 0.1n 0 [expr {0.1e-9 + $edge}] 1.8)" \
        "XFALL rising 0 0 vpwr vpwr falling_output $cell" "CFALL falling_output 0 10f" \
        "VLOW supply_low 0 1.8" "XLOW 0 0 0 supply_low supply_low low_output $cell" \
        "VHIGH supply_high 0 1.8" "XHIGH vpwr 0 0 supply_high supply_high high_output $cell" \
        ".meas tran rise trig v(falling) val=0.9 fall=1 targ v(rising_output) val=0.9 rise=1" \
        ".meas tran fall trig v(rising) val=0.9 rise=1 targ v(falling_output) val=0.9 fall=1" \
        ".control" "set num_threads=1" "tran 0.5p 1.5n" "op" \
        "let low = -i(vlow)" "let high = -i(vhigh)" {echo "low = $&low"} {echo "high = $&high"} \
        "quit" ".endc" ".end"] \n
}

set second_results [dict create]
proc second_simulation {cell} {
    if {[dict exists $::second_results $cell]} {
        return [dict get $::second_results $cell]
    }
    lassign [run_ngspice second_$cell [second_deck $cell]] status output
    if {$status} {
        error "ngspice failed on the second simulation of $cell: $output"
    }
    set figures [dict create]
    foreach {name pattern} {rise {^rise\s*=\s*(\S+)} fall {^fall\s*=\s*(\S+)} low {^low = (\S+)$} high {^high = (\S+)$}} {
        if {![regexp -line $pattern $output -> value] || ![string is double -strict $value]} {
            error "the second simulation of $cell gave no $name"
        }
        dict set figures $name $value
    }
    set rise [expr {[dict get $figures rise] * 1e12}]
    set fall [expr {[dict get $figures fall] * 1e12}]
    set result [dict create rise $rise fall $fall \
        band [expr {100.0 * abs($rise - $fall) / max($rise, $fall)}] worst [expr {max($rise, $fall)}] \
        leakage [expr {1.8 * ([dict get $figures low] + [dict get $figures high]) / 2 * 1e12}]]
    dict set ::second_results $cell $result
    return $result
}

proc relative {value reference} {
    expr {abs($value - $reference) / abs($reference)}
}

foreach cell {imvt_f__inv_1 imvt_m__inv_1 imvt_s__inv_1} {
    test benches-second-edges-$cell "rise, fall and band of $cell at tt agree with a second simulation" -body {
        set printed [signoff_figures]
        set second [second_simulation $cell]
        set problems {}
        foreach kind {rise fall} {
            set value [dict get $printed edges.${cell}_${kind}_ps]
            if {[relative $value [dict get $second $kind]] > 0.01} {
                lappend problems "$kind $value ps, [format %.2f [dict get $second $kind]] in the second simulation"
            }
        }
        set band [dict get $printed edges.${cell}_band_pct]
        if {abs($band - [dict get $second band]) > 0.5} {
            lappend problems "band $band%, [format %.2f [dict get $second band]]% in the second simulation"
        }
        set leakage [dict get $printed flavours.${cell}_leak_pw]
        if {[relative $leakage [dict get $second leakage]] > 0.03} {
            lappend problems "leakage $leakage pW, [format %.2f [dict get $second leakage]] in the second simulation"
        }
        return $problems
    } -result {}
}

test benches-second-leakage-ratio "the leakage ratio at tt agrees with a second simulation" -body {
    set second [expr {[dict get [second_simulation imvt_m__inv_1] leakage]
        / [dict get [second_simulation imvt_f__inv_1] leakage]}]
    set printed [dict get [signoff_figures] flavours.inv_1_leak_ratio]
    expr {[relative $printed $second] <= 0.02 ? "" : "printed $printed, second simulation $second"}
} -result {}

test benches-second-delay-ratio "the delay ratio at tt agrees with a second simulation" -body {
    set second [expr {[dict get [second_simulation imvt_m__inv_1] worst]
        / [dict get [second_simulation imvt_f__inv_1] worst]}]
    set printed [dict get [signoff_figures] flavours.inv_1_delay_ratio]
    expr {[relative $printed $second] <= 0.01 ? "" : "printed $printed, second simulation $second"}
} -result {}

test benches-second-missing-netlist "a cell without an extracted netlist fails the second simulation" -body {
    second_simulation nokit
} -returnCodes error -result {no build/extracted/nokit.spice: run signoff extract signoff/central.toml}

cleanupTests
