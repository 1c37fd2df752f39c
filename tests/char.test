package require tcltest
namespace import ::tcltest::*
configure {*}$argv

namespace eval ::char_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases char]
    variable scratch [file join $root build tests char]
}
foreach file {char.tcl liberty.tcl verilog.tcl} {
    uplevel #0 [list source [file join $::char_test::root char $file]]
}

# HELPERS
proc ::char_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# An empty folder of its own for each run
proc ::char_test::folder {name} {
    variable scratch
    set path [file join $scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc ::char_test::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Numbers to six significant digits, so that a hand calculation compares as text
proc ::char_test::rounded {value} {
    if {[string is double -strict $value]} {
        return [format %.6g $value]
    }
    if {[llength $value] > 1 && [llength $value] % 2 == 0} {
        return [dict map {key item} $value {rounded $item}]
    }
    return $value
}

# Worst-case figures with rise before fall and the points in order
proc ::char_test::ordered {figures} {
    set result {}
    foreach direction {rise fall} {
        set points [dict get $figures $direction]
        foreach point [lsort -real -index 0 [lsort -real -index 1 [dict keys $points]]] {
            lappend result $direction $point [dict get $points $point]
        }
    }
    return $result
}

# The cell_rise table of imvt_f__inv_1 in small.lib
proc ::char_test::rise_table {} {
    set library [char::read_liberty [case small.lib]]
    set cell [lindex [lsearch -all -inline -index 2 [char::groups $library cell] imvt_f__inv_1] 0]
    set pin [lindex [lsearch -all -inline -index 2 [char::groups $cell pin] Y] 0]
    return [lindex [char::groups [lindex [char::groups $pin timing] 0] cell_rise] 0]
}

proc ::char_test::specify {text} {
    return [string trim [lindex [regexp -all -inline -line {^\s*\(.* => .*\) = .*;$} $text] 0]]
}

proc ::char_test::one_point {} {
    return [dict create slews {0.1} loads {0.01} spec_slew 0.1 spec_load 0.01]
}

proc ::char_test::parse {name} {
    return [char::parse_log [read_text [case $name.txt]] imvt_f__inv_1 \
        [char::function_of imvt_f__inv_1] [one_point]]
}

# exec adds its own line to the output of a command that exits with a status other than 0.
proc ::char_test::quiet {output} {
    return [regsub {\nchild process exited abnormally$} $output {}]
}

# TABLE LOOKUP
foreach {name slew load message} {
    first-slew 0.0399 0.01 {imvt_f__inv_1 A to Y cell_rise slew: 0.0399 lies past the table's edge (0.04 to 0.4)}
    last-slew 0.4001 0.01 {imvt_f__inv_1 A to Y cell_rise slew: 0.4001 lies past the table's edge (0.04 to 0.4)}
    first-load 0.1 0.0024 {imvt_f__inv_1 A to Y cell_rise load: 0.0024 lies past the table's edge (0.0025 to 0.03)}
    last-load 0.1 0.0301 {imvt_f__inv_1 A to Y cell_rise load: 0.0301 lies past the table's edge (0.0025 to 0.03)}
} {
    test char-lookup-past-$name "a point just past the $name edge is refused" -body {
        char::lookup [::char_test::rise_table] $slew $load "imvt_f__inv_1 A to Y cell_rise"
    } -returnCodes error -result $message
}

test char-bracket-past "bracket refuses a value just past either end of an axis" -body {
    list [catch {char::bracket {0.04 0.1 0.4} 0.0399 axis} first] $first \
        [catch {char::bracket {0.04 0.1 0.4} 0.4001 axis} last] $last
} -result {1 {axis: 0.0399 lies past the table's edge (0.04 to 0.4)} 1 {axis: 0.4001 lies past the table's edge (0.04 to 0.4)}}

test char-lookup-corners "the four corners of a table give their own values" -body {
    set table [::char_test::rise_table]
    lmap {slew load} {0.04 0.0025 0.04 0.03 0.4 0.0025 0.4 0.03} {
        ::char_test::rounded [char::lookup $table $slew $load corner]
    }
} -result {0.02 0.13 0.07 0.18}

# At slew 0.16 ns (a fifth of the way from 0.1 to 0.4) and load 0.005 pF (a third of the way from
# 0.0025 to 0.01) the value is 0.8 * (2/3 * 0.03 + 1/3 * 0.06) + 0.2 * (2/3 * 0.07 + 1/3 * 0.10).
test char-lookup-between "a point between grid points is the bilinear value" -body {
    set table [::char_test::rise_table]
    list [::char_test::rounded [char::lookup $table 0.16 0.005 between]] \
        [::char_test::rounded [char::lookup $table 0.25 0.02 between]]
} -result {0.048 0.12}

test char-bilinear-rows "bilinear on rows as lists gives the lookup's value" -body {
    ::char_test::rounded [char::bilinear {0.04 0.1 0.4} {0.0025 0.01 0.03} \
        {{0.02 0.05 0.13} {0.03 0.06 0.14} {0.07 0.1 0.18}} 0.16 0.005 rows]
} -result 0.048

foreach {name rows message} {
    short-row {{0.02 0.05} {0.03 0.06} {0.07 0.1}} {rows: a row of 2 values for 3 loads}
    two-rows {{0.02 0.05 0.13} {0.03 0.06 0.14}} {rows: 2 rows for 3 slews}
} {
    test char-bilinear-$name "rows that do not fit the indices fail: $name" -body {
        char::bilinear {0.04 0.1 0.4} {0.0025 0.01 0.03} $rows 0.16 0.005 rows
    } -returnCodes error -result $message
}

# The first cell_rise, or rise_power, of imvt_f__inv_1 in a Liberty case, with the library
proc ::char_test::first_table {name kind} {
    set library [char::read_liberty [case $name]]
    set cell [lindex [lsearch -all -inline -index 2 [char::groups $library cell] imvt_f__inv_1] 0]
    set pin [lindex [lsearch -all -inline -index 2 [char::groups $cell pin] Y] 0]
    set group [expr {$kind eq "rise_power" ? "internal_power" : "timing"}]
    return [list [lindex [char::groups [lindex [char::groups $pin $group] 0] $kind] 0] $library]
}

# The same point as char-lookup-between. On rise_power a third of the way from 0.004 to 0.005 is
# 0.00433333 and from 0.007 to 0.008 is 0.00733333, so 0.8 * 0.00433333 + 0.2 * 0.00733333.
test char-lookup-template-indices "tables without their own indices take those of the template they name" -body {
    lassign [::char_test::first_table template_index.lib cell_rise] rise library
    lassign [::char_test::first_table template_index.lib rise_power] power
    list [::char_test::rounded [char::lookup $rise 0.16 0.005 template $library]] \
        [::char_test::rounded [char::lookup $power 0.16 0.005 template $library]] \
        [::char_test::specify [char::verilog imvt_f__inv_1 [::char_test::case template_index.lib]]]
} -result {0.048 0.00493333 {(A => Y) = (0.0600, 0.0400);}}

test char-lookup-no-template "a table without indices whose template the library lacks fails" -body {
    char::verilog imvt_f__inv_1 [::char_test::case no_template.lib]
} -returnCodes error \
    -result {imvt_f__inv_1 A to Y cell_rise: no index_1, in the table or in one lu_table_template ("delay_4x4") of the library}

test char-lookup-template-not-given "a table without indices, looked up without its library, fails" -body {
    char::lookup [lindex [::char_test::first_table template_index.lib cell_rise] 0] 0.1 0.01 alone
} -returnCodes error -result {alone: no index_1, in the table or in one lu_table_template ("delay_3x3") of the library}

# small.lib with one index of its grid moved off the spec point (0.1 ns, 0.01 pF)
proc ::char_test::moved_grid {name map} {
    set text [string map $map [read_text [case small.lib]]]
    set path [file join [folder $name] small.lib]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

foreach {name map message} {
    slew {"0.04, 0.1, 0.4" "0.04, 0.11, 0.4"} {imvt_f__inv_1 A to Y cell_rise: the spec_slew 0.1 is not a value of index_1 (0.04, 0.11, 0.4)}
    load {"0.0025, 0.01, 0.03" "0.0025, 0.011, 0.03"} {imvt_f__inv_1 A to Y cell_rise: the spec_load 0.01 is not a value of index_2 (0.0025, 0.011, 0.03)}
} {
    test char-verilog-spec-off-$name "a spec point off the $name index is refused, not interpolated" -body {
        char::verilog imvt_f__inv_1 [::char_test::moved_grid spec_off_$name $map]
    } -returnCodes error -result $message
}

test char-verilog-spec-digits "a spec point written with other digits is on the grid" -body {
    ::char_test::specify [char::verilog imvt_f__inv_1 [::char_test::moved_grid spec_digits \
        {"0.04, 0.1, 0.4" "0.040, 0.10, 0.4" "0.0025, 0.01, 0.03" "0.0025, 1e-2, 0.03"}]]
} -result {(A => Y) = (0.0600, 0.0400);}

# WORST SIDE STATE
set ::char_test::slow {
    rise {{0.1 0.01} {delay 0.3 slew 0.1 energy 0.01} {0.4 0.03} {delay 0.5 slew 0.2 energy 0.02}}
    fall {{0.1 0.01} {delay 0.4 slew 0.1 energy 0.03} {0.4 0.03} {delay 0.6 slew 0.2 energy 0.04}}
}
set ::char_test::fast {
    rise {{0.1 0.01} {delay 0.2 slew 0.3 energy 0.05} {0.4 0.03} {delay 0.4 slew 0.4 energy 0.06}}
    fall {{0.1 0.01} {delay 0.3 slew 0.3 energy 0.07} {0.4 0.03} {delay 0.5 slew 0.4 energy 0.08}}
}
set ::char_test::riser {
    rise {{0.1 0.01} {delay 0.3 slew 0.1 energy 0.01} {0.4 0.03} {delay 0.5 slew 0.2 energy 0.02}}
    fall {{0.1 0.01} {delay 0.2 slew 0.1 energy 0.03} {0.4 0.03} {delay 0.3 slew 0.2 energy 0.04}}
}
set ::char_test::faller {
    rise {{0.1 0.01} {delay 0.2 slew 0.3 energy 0.05} {0.4 0.03} {delay 0.4 slew 0.4 energy 0.06}}
    fall {{0.1 0.01} {delay 0.4 slew 0.3 energy 0.07} {0.4 0.03} {delay 0.6 slew 0.4 energy 0.08}}
}
set ::char_test::mixed {
    rise {{0.1 0.01} {delay 0.2 slew 0.1 energy 0.01} {0.4 0.03} {delay 0.7 slew 0.2 energy 0.02}}
    fall {{0.1 0.01} {delay 0.3 slew 0.1 energy 0.03} {0.4 0.03} {delay 0.8 slew 0.2 energy 0.04}}
}
set ::char_test::tied {
    rise {{0.1 0.01} {delay 0.3 slew 0.9 energy 0.09} {0.4 0.03} {delay 0.5 slew 0.8 energy 0.08}}
    fall {{0.1 0.01} {delay 0.4 slew 0.7 energy 0.07} {0.4 0.03} {delay 0.6 slew 0.6 energy 0.06}}
}

foreach {order states} {first {slow fast} last {fast slow}} {
    test char-worst-slower-$order "the slower state's delay, slew and energy, slower state $order" -body {
        ::char_test::ordered [char::worst [lmap state $states {set ::char_test::$state}]]
    } -result [::char_test::ordered $::char_test::slow]
}

foreach {order states} {first {riser faller} last {faller riser}} {
    test char-worst-direction-$order "rise and fall are taken from different states, riser $order" -body {
        ::char_test::ordered [char::worst [lmap state $states {set ::char_test::$state}]]
    } -result [::char_test::ordered [dict create rise [dict get $::char_test::riser rise] \
        fall [dict get $::char_test::faller fall]]]
}

# The mixed state is faster than the slow one at the first point and slower at the second.
foreach {order states} {first {mixed slow} last {slow mixed}} {
    test char-worst-point-$order "each grid point is taken from its own slower state, mixed $order" -body {
        ::char_test::ordered [char::worst [lmap state $states {set ::char_test::$state}]]
    } -result [::char_test::ordered [dict map {direction points} $::char_test::slow {
        dict set points {0.4 0.03} [dict get $::char_test::mixed $direction {0.4 0.03}]
    }]]
}

foreach {order states} {first {tied slow} last {slow tied}} {
    test char-worst-tie-$order "a tie keeps the earlier state, tied state $order" -body {
        ::char_test::ordered [char::worst [lmap state $states {set ::char_test::$state}]]
    } -result [::char_test::ordered [set ::char_test::[lindex $states 0]]]
}

# SIDE STATES
test char-arcs-nand3 "an input of a three-input NAND has one side state" -body {
    set arcs [char::arcs [dict create inputs {A B C} outputs {Y "!(A&B&C)"}]]
    lindex $arcs 0
} -result {input A output Y sense negative_unate states {{side {B 1 C 1} on_rise fall}}}

test char-arcs-aoi22 "side states of A1 in an AOI22, in vector order" -body {
    set arcs [char::arcs [dict create inputs {A1 A2 B1 B2} outputs {Y "!(A1&A2|B1&B2)"}]]
    set arc [lindex $arcs 0]
    list [dict get $arc input] [dict get $arc sense] [lmap state [dict get $arc states] {dict get $state side}] \
        [lsort -unique [lmap state [dict get $arc states] {dict get $state on_rise}]]
} -result {A1 negative_unate {{A2 1 B1 0 B2 0} {A2 1 B1 0 B2 1} {A2 1 B1 1 B2 0}} fall}

test char-arcs-xor "an exclusive OR is non-unate with two side states" -body {
    lindex [char::arcs [dict create inputs {A B} outputs {X "A^B"}]] 0
} -result {input A output X sense non_unate states {{side {B 0} on_rise rise} {side {B 1} on_rise fall}}}

test char-arcs-unused-input "an input that switches no output gets no arc" -body {
    lmap arc [char::arcs [dict create inputs {A B} outputs {Y "!A"}]] {dict get $arc input}
} -result {A}

test char-evaluate-unknown-pin "a function that reads a pin without a value fails" -body {
    char::evaluate "!(A&C)" {A 1 B 0}
} -returnCodes error -result {function '!(A&C)' reads C, which has no value}

foreach {name expression character} {
    plus A+B +
    tilde ~A ~
    digit A&2 2
    tab "A&\tB" "\t"
} {
    test char-evaluate-$name "a function that Liberty, Verilog and expr read apart is refused: $name" -body {
        char::evaluate $expression {A 1 B 0}
    } -returnCodes error \
        -result "function '$expression' has '$character', which Liberty, Verilog and expr do not read alike"
}

# ^ binds before |, in Liberty, Verilog and expr alike.
test char-evaluate-shared "a function of the shared operators evaluates" -body {
    list [char::evaluate "!(A&B)|C^D" {A 1 B 1 C 0 D 1}] [char::evaluate "!(A&B)|C^D" {A 1 B 1 C 1 D 1}] \
        [char::evaluate "!(A&B)|C^D" {A 0 B 1 C 1 D 1}]
} -result {1 0 1}

test char-evaluate-constants "the constants 0 and 1 are read alike and evaluate" -body {
    list [char::evaluate "A&1" {A 1}] [char::evaluate "A|0" {A 0}] [char::evaluate "1" {}] [char::evaluate "!1" {}]
} -result {1 0 1 0}

foreach {name expression} {
    and-first "A&B^C"
    xor-first "A^B&C"
    inner "!(A^B&C)|D"
} {
    test char-evaluate-xor-and-$name "^ beside & in one pair of parentheses is refused: $expression" -body {
        char::evaluate $expression {A 1 B 0 C 1 D 0}
    } -returnCodes error -result "function '$expression' has ^ beside & without parentheses, which Liberty reads\
        apart from Verilog and expr"
}

# (A^(B|C))&D: the ^ and the & stand in different pairs of parentheses.
test char-evaluate-xor-and-grouped "^ and & in different pairs of parentheses evaluate" -body {
    list [char::evaluate "(A&B)^C" {A 1 B 1 C 1}] [char::evaluate "(A^(B|C))&D" {A 1 B 0 C 0 D 1}] \
        [char::evaluate "A^(B&C)" {A 1 B 1 C 1}]
} -result {0 1 0}

test char-arcs-unknown-pin "arcs of a function that reads a pin that is not an input fail" -body {
    char::arcs [dict create inputs {A B} outputs {Y "!(A&C)"}]
} -returnCodes error -result {function '!(A&C)' reads C, which has no value}

# FAILED MEASURE
test char-characterise-stuck-output "an output that never switches stops the run at its measure" -body {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set setting [dict create section tt supply 1.8 temperature 25]
    set folder [::char_test::folder stuck_output]
    char::characterise imvt_f__inv_1 tt $setting [::char_test::case stuck_output.spice] $folder
} -returnCodes error -match glob \
    -result {imvt_f__inv_1 at tt: ngspice reported 'Error: measure  delay1_1 *', see */build/tests/char/stuck_output/imvt_f__inv_1.log}

# DECK
# One transient per slew and arc state, with one instance of the cell per load, each with its own
# load, supply ammeter and input ammeter, and every edge given the heaviest load's settling time
proc ::char_test::deck {cell slews loads} {
    set setting [dict create section tt supply 1.8 temperature 25]
    set netlist [::char_test::case [expr {$cell eq "imvt__tap_1" ? "tap.spice" : "stuck_output.spice"}]]
    return [split [char::deck $cell tt $setting $netlist $slews $loads] \n]
}

proc ::char_test::count {lines pattern} {
    return [llength [lsearch -all -regexp $lines $pattern]]
}

test char-deck-instances "a deck of two slews and three loads" -body {
    set lines [::char_test::deck imvt_f__inv_1 {0.04 0.1} {0.0005 0.01 0.08}]
    list [::char_test::count $lines {^Xcell_}] [::char_test::count $lines {^Vsupply_\d+ vpwr_\d+ vpwr 0$}] \
        [::char_test::count $lines {^Vin_a_\d+ a_\d+ a 0$}] [lsearch -all -inline -regexp $lines {^Cload_}] \
        [::char_test::count $lines {^foreach s 0.04 0.1$}] [::char_test::count $lines {^ tran }] \
        [lsearch -all -inline -regexp $lines {let window}] [::char_test::count $lines {^ echo "arc }] \
        [lsearch -all -inline -regexp $lines {^Xcell_2 }]
} -result [list 3 3 3 {{Cload_y_1 y_1 0 0.0005p} {Cload_y_2 y_2 0 0.01p} {Cload_y_3 y_3 0 0.08p}} 1 1 \
    [list " let window = 1e-9 + 40e-9 * 0.08 + ramp"] 3 {{Xcell_2 a_2 0 0 vpwr_2 vpwr_2 y_2 imvt_f__inv_1}}]

test char-deck-measures "each instance measures its own output, supply and input" -body {
    set lines [::char_test::deck imvt_f__inv_1 {0.1} {0.0005 0.01}]
    list [lsearch -all -inline -regexp $lines {^ meas tran (delay|charge|input_charge)1_2 }] \
        [lsearch -all -inline -regexp $lines {^ echo "arc .* load=0.01 }]
} -result [list [list \
    { meas tran delay1_2 trig v(a_2) val=0.9 rise=1 td=$&t1 targ v(y_2) val=0.9 fall=1 td=$&t1} \
    { meas tran charge1_2 integ i(vsupply_2) from=$&t1 to=$&t2} \
    { meas tran input_charge1_2 integ i(vin_a_2) from=$&t1 to=$&t2}] \
    [list { echo "arc id=A:Y:0 slew=$s load=0.01 span=$&span delay1=$&delay1_2 slew1=$&slew1_2 charge1=$&charge1_2 input_charge1=$&input_charge1_2 settled1=$&settled1_2 delay2=$&delay2_2 slew2=$&slew2_2 charge2=$&charge2_2 input_charge2=$&input_charge2_2 settled2=$&settled2_2"}]]

test char-deck-no-outputs "a cell without outputs gets one instance and no transient" -body {
    set lines [::char_test::deck imvt__tap_1 {0.04 0.1} {0.0005 0.01 0.08}]
    list [::char_test::count $lines {^Xcell_}] [::char_test::count $lines {^ tran }] [::char_test::count $lines {^op$}]
} -result {1 0 1}

# SETTLING
# slow_output_50k.spice follows the inverse of A through 50 kOhm into the 10 fF load (0.5 ns). The
# first run's window after the ramp is 1 ns + 40 ns/pF * 0.01 pF = 1.4 ns, which leaves the output
# 6% off its rail, and the second run's 2.8 ns leave 0.3%. Its delay is close to 0.5 ns * ln 2.
# slow_tail.spice keeps a tenth of its swing on a 10 ns tail, which is still 57% of that tenth off
# after the third run's 5.6 ns.
proc ::char_test::settle {name} {
    set setting [dict create section tt supply 1.8 temperature 25]
    set grid [dict create slews {0.1} loads {0.01} spec_slew 0.1 spec_load 0.01]
    set netlist [::char_test::case $name.spice]
    set folder [::char_test::folder settle_$name]
    set run [char::start_deck [char::deck imvt_f__inv_1 tt $setting $netlist {0.1} {0.01}] $folder imvt_f__inv_1]
    set figures [char::settled_figures $run imvt_f__inv_1 tt $setting $netlist $folder $grid]
    set text [::char_test::read_text [file join $folder imvt_f__inv_1.sp]]
    set delay [dict get [lindex [dict get $figures arcs] 0] tables fall {0.1 0.01} delay]
    list [lindex [regexp -inline {let window = [^\n]*} $text] 0] [expr {abs($delay - 0.5 * log(2)) < 0.005}]
}

test char-settle-second-run "an output that settles only in a window twice as long is run again" -body {
    ::char_test::settle slow_output_50k
} -result {{let window = 2e-9 + 80e-9 * 0.01 + ramp} 1}

test char-settle-tries "an output that settles in no run fails after the third" -body {
    ::char_test::settle slow_tail
} -returnCodes error -match glob -result {imvt_f__inv_1: at slew 0.1 ns, load 0.01 pF the output is at * V, not settled at 0.0 V, at the end of the fall edge (at tt, after 3 runs, the last with windows 4 times as long, see */settle_slow_tail/imvt_f__inv_1.log)}

# NETLIST
test char-ports "ports of a netlist, continuation lines joined" -body {
    list [char::ports [::char_test::case stuck_output.spice] imvt_f__inv_1] \
        [char::ports [::char_test::case continued.spice] imvt_f__inv_1]
} -result {{A VGND VNB VPB VPWR Y} {A VGND VNB VPB VPWR Y}}

foreach {name file message} {
    missing missing.spice {imvt_f__inv_1: no extracted netlist */tests/cases/char/missing.spice}
    no-subckt no_subckt.spice {imvt_f__inv_1: */tests/cases/char/no_subckt.spice has no .subckt imvt_f__inv_1}
    no-ends no_ends.spice {imvt_f__inv_1: */tests/cases/char/no_ends.spice has no .ends}
} {
    test char-ports-$name "ports of $file fail" -body {
        char::ports [::char_test::case $file] imvt_f__inv_1
    } -returnCodes error -match glob -result $message
}

test char-check-ports "the supplies of a netlist that matches the cell table" -body {
    char::check_ports imvt_f__inv_1 {A VGND VNB VPB VPWR Y} [char::function_of imvt_f__inv_1]
} -result {VGND VNB VPB VPWR}

foreach {name ports} {
    extra-port {A VGND VNB VPB VPWR Y Z}
    no-vgnd {A VNB VPB VPWR Y}
} {
    test char-check-ports-$name "ports {$ports} do not match the cell table" -body {
        char::check_ports imvt_f__inv_1 $ports [char::function_of imvt_f__inv_1]
    } -returnCodes error -match glob -result "imvt_f__inv_1: the extracted netlist has ports {$ports}, *"
}

test char-run-missing-netlist "run.tcl on a missing netlist exits with its name and writes nothing" -body {
    set folder [::char_test::folder missing_netlist]
    set out [file join $folder imvt_f__inv_1.tcl]
    set status [catch {exec [info nameofexecutable] [file join $::char_test::root char run.tcl] characterise \
        imvt_f__inv_1 tt [::char_test::case missing.spice] $out 2>@1} output]
    list $status [::char_test::quiet $output] [file exists $out] [file exists $out.part]
} -match glob -result {1 {char: imvt_f__inv_1: no extracted netlist */tests/cases/char/missing.spice} 0 0}

# LOG PARSING
test char-parse-complete "a complete log of one grid point parses" -body {
    set parsed [::char_test::parse complete]
    set arc [lindex [dict get $parsed arcs] 0]
    set state [lindex [dict get $arc states] 0]
    set point [dict get $state points {0.1 0.01}]
    list [dict get $parsed leakage] [dict get $arc input] [dict get $arc output] [dict get $arc sense] \
        [dict get $state side] [dict get $state on_rise] \
        [dict get $point span] [dict get $point delay1] [dict get $point settled2]
} -result {{0 4.73448E-12 1 3.45951E-10} A Y negative_unate {} fall 3.33333E-09 8.68407E-11 1.8}

foreach {name message} {
    no_arc {imvt_f__inv_1 arc A:Y:0 at slew 0.1 ns, load 0.01 pF: no record}
    empty_field {imvt_f__inv_1 arc A:Y:0 at slew 0.1 ns, load 0.01 pF: delay1 is '', not a number (a failed measure)}
    not_number {imvt_f__inv_1 arc A:Y:0 at slew 0.1 ns, load 0.01 pF: slew2 is 'failed', not a number (a failed measure)}
    nan_field {imvt_f__inv_1 arc A:Y:0 at slew 0.1 ns, load 0.01 pF: charge2 is 'nan', not a number (a failed measure)}
    arc_twice {imvt_f__inv_1: arc record A:Y:0 0.1 0.01 printed twice}
    no_leakage {imvt_f__inv_1: no leakage for state 1}
    leakage_twice {imvt_f__inv_1: leakage state 0 printed twice}
} {
    test char-parse-[string map {_ -} $name] "the log $name.txt is refused" -body {
        ::char_test::parse $name
    } -returnCodes error -result $message
}

# FIGURES
# A supply of 2 V, a span of 10 ns and leakage of 1 uW after the input rises and 2 uW after it
# falls. The first edge draws 0.1 pC and the second 0.05 pC, and the load's C V^2 is 0.04 pJ. An
# output that rises on the first edge takes 0.2 - 0.01 - 0.04 = 0.15 pJ and falls on the second
# with 0.1 - 0.02 = 0.08 pJ. With the edges the other way round they are 0.19 and 0.04 pJ.
proc ::char_test::entry {on_rise settled1 settled2} {
    return [dict create side {} on_rise $on_rise points [dict create {0.1 0.01} [dict create \
        span 1e-8 \
        delay1 1e-10 slew1 2e-10 charge1 -1e-13 input_charge1 -2e-15 settled1 $settled1 \
        delay2 3e-10 slew2 4e-10 charge2 -5e-14 input_charge2 3e-15 settled2 $settled2]]]
}

proc ::char_test::edges {on_rise settled1 settled2} {
    return [char::edge_figures imvt_f__inv_1 [entry $on_rise $settled1 $settled2] 2.0 \
        {rise 1e-6 fall 2e-6} [one_point]]
}

test char-figures-energy "figures in ns, pJ and pF against a hand calculation" -body {
    list [::char_test::rounded [::char_test::edges rise 2.0 0.0]] \
        [::char_test::rounded [::char_test::edges fall 0.0 2.0]]
} -result [list \
    {rise {{0.1 0.01} {delay 0.1 slew 0.2 energy 0.15 capacitance 0.001 input_edge rise}} fall {{0.1 0.01} {delay 0.3 slew 0.4 energy 0.08 capacitance 0.0015 input_edge fall}}} \
    {fall {{0.1 0.01} {delay 0.1 slew 0.2 energy 0.19 capacitance 0.001 input_edge rise}} rise {{0.1 0.01} {delay 0.3 slew 0.4 energy 0.04 capacitance 0.0015 input_edge fall}}}]

# A rise that ends at 1.97 V after a fall that ended at 0.03 V swings the 0.01 pF load by 1.94 V,
# so the load took 0.01 pF x 1.94 V x 2 V = 0.0388 pJ: 0.1 - 0.02 - 0.0388 = 0.0412 pJ. A first
# edge that rises to 1.97 V starts on the rail: 0.2 - 0.01 - 0.0394 = 0.1506 pJ. The falls keep
# 0.19 and 0.08 pJ.
test char-figures-energy-short-swing "a swing cut short by either window subtracts only the load's part of it" -body {
    set figures [list [::char_test::edges fall 0.03 1.97] [::char_test::edges rise 1.97 0.03]]
    lmap figure $figures {
        lmap direction {rise fall} {::char_test::rounded [dict get $figure $direction {0.1 0.01} energy]}
    }
} -result {{0.0412 0.19} {0.1506 0.08}}

# The settle tolerance is 2% of the supply, 0.04 V at 2 V.
foreach {name on_rise settled1 settled2 message} {
    rise rise 1.9598 0.0 {imvt_f__inv_1: at slew 0.1 ns, load 0.01 pF the output is at 1.9598 V, not settled at 2.0 V, at the end of the rise edge}
    fall rise 2.0 0.0402 {imvt_f__inv_1: at slew 0.1 ns, load 0.01 pF the output is at 0.0402 V, not settled at 0.0 V, at the end of the fall edge}
} {
    test char-figures-unsettled-$name "an output 2.01% of the supply off its rail on the $name edge fails" -body {
        ::char_test::edges $on_rise $settled1 $settled2
    } -returnCodes error -result $message
}

foreach {name on_rise settled1 settled2} {
    rise rise 1.9602 0.0
    fall rise 2.0 0.0398
} {
    test char-figures-settled-$name "an output 1.99% of the supply off its rail on the $name edge is settled" -body {
        dict keys [::char_test::edges $on_rise $settled1 $settled2]
    } -result {rise fall}
}

# LIBERTY READER AND VERILOG
test char-verilog-specify "the specify line gives cell_rise then cell_fall at the spec point" -body {
    ::char_test::specify [char::verilog imvt_f__inv_1 [::char_test::case small.lib]]
} -result {(A => Y) = (0.0600, 0.0400);}

test char-verilog-missing-cell "a cell that the Liberty lacks fails" -body {
    char::verilog imvt_m__inv_1 [::char_test::case small.lib]
} -returnCodes error -match glob -result {*/tests/cases/char/small.lib has 0 cells imvt_m__inv_1}

test char-verilog-no-cell-fall "a timing group without cell_fall fails" -body {
    char::verilog imvt_f__inv_1 [::char_test::case no_fall.lib]
} -returnCodes error -result {imvt_f__inv_1: A to Y has 0 cell_fall tables}

foreach {name message} {
    unclosed {*/tests/cases/char/unclosed.lib:[0-9]*: *}
    no_semicolon {*/tests/cases/char/no_semicolon.lib:3: time_unit : 1ns is not closed by ';'}
    stray {*/tests/cases/char/stray.lib:13: unexpected character '@'}
} {
    test char-read-liberty-[string map {_ -} $name] "$name.lib fails with its file and line" -body {
        char::read_liberty [::char_test::case $name.lib]
    } -returnCodes error -match glob -result $message
}

# LIBERTY WRITER
# figures_tt.tcl rewritten for ss, and cut short after its first twelve lines
proc ::char_test::variant {name last {map {}}} {
    set text [::char_test::read_text [::char_test::case figures_tt.tcl]]
    set text [join [lrange [split [string map $map $text] \n] 0 $last] \n]
    set path [file join [::char_test::folder $name] figures.tcl]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# Figures of imvt_s__inv_1 at the setting of figures_tt.tcl or another, and a second file of
# imvt_f__inv_1
proc ::char_test::figures {name} {
    set slow {"cell imvt_f__inv_1" "cell imvt_s__inv_1"}
    switch -- $name {
        fast {return [::char_test::case figures_tt.tcl]}
        again {return [::char_test::variant again end]}
        slow {return [::char_test::variant slow end $slow]}
        supply {return [::char_test::variant supply end [concat $slow {"supply 1.8" "supply 1.7"}]]}
        temperature {return [::char_test::variant temperature end [concat $slow {"temperature 25" "temperature 30"}]]}
        written {return [::char_test::variant written end [concat $slow {"supply 1.8 temperature 25" "supply 1.80 temperature 25.0"}]]}
    }
    error "no figures '$name'"
}

test char-liberty-other-corner "figures of another corner are refused" -body {
    set other [::char_test::variant other_corner end {"corner tt" "corner ss" "section tt supply 1.8 temperature 25" "section ss supply 1.6 temperature 100"}]
    char::liberty tt imvt_f__tt [list [::char_test::case figures_tt.tcl] $other] [::char_test::case lef]
} -returnCodes error -match glob -result {*/build/tests/char/other_corner/figures.tcl is of corner ss, not tt}

# SETTINGS OF EVERY FIGURES FILE
proc ::char_test::library {name paths} {
    set text [char::liberty tt imvt__$name [lmap path $paths {::char_test::figures $path}] [::char_test::case lef]]
    set path [file join [::char_test::folder $name] imvt__$name.lib]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set library [char::read_liberty $path]
    return [list [char::attribute $library nom_voltage] [char::attribute $library nom_temperature] \
        [lmap cell [char::groups $library cell] {lindex $cell 2 0}]]
}

foreach {name paths} {
    fast-first {fast slow}
    slow-first {slow fast}
    written-first {written fast}
    written-last {fast written}
} {
    test char-liberty-same-setting-$name "two cells at one setting make one library, $name" -body {
        ::char_test::library same_setting $paths
    } -result {1.8 25 {imvt_f__inv_1 imvt_s__inv_1}}
}

foreach {name first second key theirs ours} {
    supply-last fast supply supply 1.7 1.8
    supply-first supply fast supply 1.8 1.7
    temperature-last fast temperature temperature 30 25
    temperature-first temperature fast temperature 25 30
} {
    test char-liberty-setting-$name "a figures file at another $key is refused, naming both files" -body {
        char::liberty tt imvt__tt [list [::char_test::figures $first] [::char_test::figures $second]] [::char_test::case lef]
    } -returnCodes error \
        -result "[::char_test::figures $second] has $key $theirs, [::char_test::figures $first] has $key $ours"
}

test char-liberty-setting-section "a figures file of another section is refused" -body {
    set other [::char_test::variant other_section end {"section tt" "section ss"}]
    char::liberty tt imvt__tt [list [::char_test::figures slow] $other] [::char_test::case lef]
} -returnCodes error -match glob \
    -result {*/build/tests/char/other_section/figures.tcl has section ss, */build/tests/char/slow/figures.tcl has section tt}

foreach {name order message} {
    last {slow extra} {*/build/tests/char/extra_key/figures.tcl has process 1, */build/tests/char/slow/figures.tcl has no process}
    first {extra slow} {*/build/tests/char/slow/figures.tcl has no process, */build/tests/char/extra_key/figures.tcl has process 1}
} {
    test char-liberty-setting-extra-$name "a setting that only one figures file carries is refused, that file $name" -body {
        set files [dict create slow [::char_test::figures slow] \
            extra [::char_test::variant extra_key end {"temperature 25\}" "temperature 25 process 1\}"}]]
        char::liberty tt imvt__tt [lmap file $order {dict get $files $file}] [::char_test::case lef]
    } -returnCodes error -match glob -result $message
}

test char-liberty-cell-twice "two figures files of one cell are refused, naming the cell" -body {
    char::liberty tt imvt__tt [list [::char_test::case figures_tt.tcl] [::char_test::figures slow] \
        [::char_test::figures again]] [::char_test::case lef]
} -returnCodes error -result "imvt_f__inv_1 is given twice, in [::char_test::case figures_tt.tcl] and\
    [::char_test::figures again]"

test char-liberty-same-file-twice "one figures file given twice is refused" -body {
    char::liberty tt imvt__tt [list [::char_test::case figures_tt.tcl] [::char_test::case figures_tt.tcl]] \
        [::char_test::case lef]
} -returnCodes error -result "imvt_f__inv_1 is given twice, in [::char_test::case figures_tt.tcl] and\
    [::char_test::case figures_tt.tcl]"

test char-run-liberty-cell-twice "run.tcl liberty on two files of one cell exits with the cell and writes nothing" -body {
    set out [file join [::char_test::folder run_cell_twice] imvt__tt.lib]
    set status [catch {exec [info nameofexecutable] [file join $::char_test::root char run.tcl] liberty tt $out \
        [::char_test::case lef] [::char_test::case figures_tt.tcl] [::char_test::figures again] 2>@1} output]
    list $status [::char_test::quiet $output] [file exists $out] [file exists $out.part]
} -result [list 1 "char: imvt_f__inv_1 is given twice, in [::char_test::case figures_tt.tcl] and\
    [::char_test::figures again]" 0 0]

test char-read-figures-no-supply "a figures file whose setting has no number for the supply is refused" -body {
    char::read_figures [::char_test::variant no_supply end {"supply 1.8" "supply high"}]
} -returnCodes error -match glob -result {*/build/tests/char/no_supply/figures.tcl has no setting of section, supply and temperature}

test char-read-figures-garbled "a figures file cut short is refused" -body {
    char::read_figures [::char_test::variant garbled 11]
} -returnCodes error -match glob -result {*/build/tests/char/garbled/figures.tcl is not a figures file of char/run.tcl}

test char-lef-size "the SIZE of a cell's MACRO" -body {
    char::lef_size [::char_test::case lef/imvt_f__inv_1.lef] imvt_f__inv_1
} -result {1.380 2.380}

test char-lef-size-no-macro "a LEF without the cell's MACRO fails" -body {
    char::lef_size [::char_test::case other_macro.lef] imvt_f__inv_1
} -returnCodes error -match glob -result {imvt_f__inv_1: */tests/cases/char/other_macro.lef has no MACRO imvt_f__inv_1 with a SIZE}

test char-liberty-round-trip "written Liberty reads back with the figures' spec-point delays" -body {
    set folder [::char_test::folder round_trip]
    set path [file join $folder imvt_f__tt.lib]
    set handle [open $path w]
    puts -nonewline $handle [char::liberty tt imvt_f__tt [list [::char_test::case figures_tt.tcl]] \
        [::char_test::case lef]]
    close $handle
    set cell [lindex [char::groups [char::read_liberty $path] cell] 0]
    list [char::attribute $cell area] [::char_test::specify [char::verilog imvt_f__inv_1 $path]]
} -result {3.2844 {(A => Y) = (0.0620, 0.0470);}}

# TABLE LIMITS
# figures_limit.tcl has slews {0.1 1.5} and loads {0.01 0.03}, so max_transition is 1.5 ns. Its
# rise transitions, by point {0.1 0.01} {0.1 0.03} {1.5 0.01} {1.5 0.03}, are 0.3 0.9 0.7 1.5001 and
# its fall transitions 0.25 0.8 0.6 1.2.
proc ::char_test::limit_figures {folder rise fall {cell imvt_f__inv_1}} {
    set figures [read_text [case figures_limit.tcl]]
    set arc [lindex [dict get $figures arcs] 0]
    foreach direction {rise fall} values [list $rise $fall] {
        foreach point {{0.1 0.01} {0.1 0.03} {1.5 0.01} {1.5 0.03}} value $values {
            dict set arc tables $direction $point slew $value
        }
    }
    dict set figures arcs [list $arc]
    dict set figures cell $cell
    set path [file join $folder $cell.tcl]
    set handle [open $path w]
    puts $handle $figures
    close $handle
    return $path
}

proc ::char_test::write_library {folder name paths} {
    set path [file join $folder $name.lib]
    set handle [open $path w]
    puts -nonewline $handle [char::liberty tt $name $paths [case lef]]
    close $handle
    return $path
}

proc ::char_test::pin_attribute {path cell pin name} {
    set library [char::read_liberty $path]
    set cell [lindex [lsearch -all -inline -index 2 [char::groups $library cell] $cell] 0]
    set pin [lindex [lsearch -all -inline -index 2 [char::groups $cell pin] $pin] 0]
    return [char::attribute $pin $name]
}

# The max_capacitance of Y written for figures_limit.tcl with other transitions, and the pins that the
# check then holds
proc ::char_test::limited {name rise fall} {
    set folder [folder $name]
    set path [write_library $folder imvt_f__tt [list [limit_figures $folder $rise $fall]]]
    return [list [pin_attribute $path imvt_f__inv_1 Y max_capacitance] [char::check_limits $path]]
}

test char-check-limits-last-load "the check refuses a library whose last load takes a transition past max_transition" -body {
    char::check_limits [::char_test::case limit_last_load.lib]
} -returnCodes error \
    -result {imvt_f__inv_1 pin Y: rise_transition from A is 1.5001 ns at slew 1.5 ns and max_capacitance 0.03 pF, past max_transition 1.5 ns}

# Rise at slew 1.5 ns reaches 1.5 ns at 0.01 + 0.02 * (1.5 - 0.7) / (1.5001 - 0.7) = 0.0299975003 pF,
# written 0.0299975 pF.
test char-liberty-limit-solved "max_capacitance comes down to where the transition reaches max_transition" -body {
    set path [::char_test::write_library [::char_test::folder limit_solved] imvt_f__tt \
        [list [::char_test::case figures_limit.tcl]]]
    list [::char_test::pin_attribute $path imvt_f__inv_1 Y max_capacitance] \
        [::char_test::pin_attribute $path imvt_f__inv_1 Y max_transition] \
        [::char_test::pin_attribute $path imvt_f__inv_1 A max_transition] [char::check_limits $path]
} -result {0.0299975 1.5 1.5 2}

test char-liberty-limit-exact "a transition of exactly max_transition at the last load keeps the last load" -body {
    ::char_test::limited limit_exact {0.3 0.9 0.7 1.5} {0.25 0.8 0.6 1.2}
} -result {0.03 2}

# Row {0.3 1.7} reaches 1.5 at 0.01 + 0.02 * 1.2 / 1.4 = 0.0271428571 pF and row {0.7 1.6} at
# 0.01 + 0.02 * 0.8 / 0.9 = 0.0277777778 pF.
foreach {name rise fall} {
    first-row {0.3 1.7 0.7 1.6} {0.25 0.8 0.6 1.2}
    second-row {0.7 1.6 0.3 1.7} {0.25 0.8 0.6 1.2}
    rise-table {0.3 0.9 0.3 1.7} {0.25 0.8 0.7 1.6}
    fall-table {0.3 0.9 0.7 1.6} {0.25 0.8 0.3 1.7}
} {
    test char-liberty-limit-least-$name "the least crossing is taken, here in the $name" -body {
        ::char_test::limited limit_$name $rise $fall
    } -result {0.0271428 2}
}

# Row {0.9 1.7} reaches 1.5 at 0.01 + 0.02 * 0.6 / 0.8 = 0.025 pF, where bilinear gives
# 1.5000000000000002 ns.
test char-liberty-limit-six-digits "a crossing on a six-digit load is written one digit lower" -body {
    ::char_test::limited limit_six_digits {0.3 0.9 0.9 1.7} {0.25 0.8 0.6 1.2}
} -result {0.0249999 2}

test char-liberty-limit-first-load "a transition past max_transition at the first load fails" -body {
    ::char_test::limited limit_first_load {0.3 0.9 1.5001 1.6} {0.25 0.8 0.6 1.2}
} -returnCodes error -result {imvt_f__inv_1: output Y has rise_transition from A 1.5001 ns at slew 1.5 ns and its first load 0.01 pF, past max_transition 1.5 ns}

# limit_last_load.lib with both pins' max_transition a digit off the last slew index
foreach {name value} {below 1.4999 above 1.5001} {
    test char-check-limits-transition-$name "a max_transition $name the last slew index fails" -body {
        set text [string map [list "max_transition : 1.5;" "max_transition : $value;"] \
            [::char_test::read_text [::char_test::case limit_last_load.lib]]]
        set path [file join [::char_test::folder transition_$name] limit.lib]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        char::check_limits $path
    } -returnCodes error \
        -result "imvt_f__inv_1 pin A: max_transition $value ns is not the last slew index 1.5 ns of cell_rise from A to Y"
}

foreach {name file message} {
    garbled unclosed.lib {*/tests/cases/char/unclosed.lib:[0-9]*: *}
    missing missing.lib {no Liberty */tests/cases/char/missing.lib}
} {
    test char-check-limits-$name "the check of a $name Liberty fails" -body {
        char::check_limits [::char_test::case $file]
    } -returnCodes error -match glob -result $message
}

# imvt_f__inv_1 from figures_tt.tcl (slews {0.04 0.1}) beside imvt_s__inv_1 (slews {0.1 1.5})
foreach {name order} {fast-first {fast slow} slow-first {slow fast}} {
    test char-liberty-templates-$name "each cell has its own templates and limits, $name" -body {
        set folder [::char_test::folder templates_$name]
        set files [dict create fast [file join $folder imvt_f__inv_1.tcl] \
            slow [::char_test::limit_figures $folder {0.3 0.9 0.7 1.2} {0.25 0.8 0.6 1.2} imvt_s__inv_1]]
        file copy [::char_test::case figures_tt.tcl] [dict get $files fast]
        set path [::char_test::write_library $folder imvt__tt [lmap file $order {dict get $files $file}]]
        set library [char::read_liberty $path]
        set result [list [char::attribute $library default_max_transition]]
        foreach kind {lu_table_template power_lut_template} {
            foreach template [char::groups $library $kind] {
                lappend result [lindex $template 2 0] [char::attribute $template index_1]
            }
        }
        foreach cell {imvt_f__inv_1 imvt_s__inv_1} {
            set group [lindex [lsearch -all -inline -index 2 [char::groups $library cell] $cell] 0]
            set pin [lindex [lsearch -all -inline -index 2 [char::groups $group pin] Y] 0]
            set names {}
            foreach timing [concat [char::groups $pin timing] [char::groups $pin internal_power]] {
                foreach table [lsearch -all -inline -index 0 [lindex $timing 3] group] {
                    lappend names [lindex $table 2 0]
                }
            }
            lappend result $cell [lsort -unique $names] [char::attribute $pin max_transition]
        }
        lappend result [char::check_limits $path]
    } -result {0.1 delay_imvt_f__inv_1 {{0.04, 0.1}} delay_imvt_s__inv_1 {{0.1, 1.5}} energy_imvt_f__inv_1 {{0.04, 0.1}} energy_imvt_s__inv_1 {{0.1, 1.5}} imvt_f__inv_1 {delay_imvt_f__inv_1 energy_imvt_f__inv_1} 0.1 imvt_s__inv_1 {delay_imvt_s__inv_1 energy_imvt_s__inv_1} 1.5 4}
}

test char-liberty-no-arcs "a library of taps writes no templates and no default_max_transition" -body {
    set text [char::liberty tt imvt__tt [list [::char_test::case figures_tap.tcl]] [::char_test::case lef]]
    list [regexp -all {max_transition|_template} $text] [regexp -all {cell \(} $text]
} -result {0 1}

# SPICE OPTIONS
test char-options-read "the options of the \[spice\] table, not those of another table" -body {
    limits::spice_options [::char_test::case options.toml]
} -result {gmin=1e-15 reltol=1e-4}

test char-options-none "a configuration without \[spice\] gives no options" -body {
    limits::spice_options [::char_test::case no_spice.toml]
} -result {}

test char-options-unquoted "unquoted options fail naming the file" -body {
    limits::spice_options [::char_test::case options_unquoted.toml]
} -returnCodes error -match glob -result {*options_unquoted.toml line 4: options = gmin=1e-15 is not a string, number, boolean or array of strings}

test char-options-missing "a missing configuration fails" -body {
    limits::spice_options [::char_test::case nokit.toml]
} -returnCodes error -match glob -result {no configuration *nokit.toml}

cleanupTests
