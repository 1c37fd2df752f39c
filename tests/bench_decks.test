package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases benches generator]
set generator [file join $root benches generate.tcl]
source $generator

# STAND-IN FUNCTIONS
# A three-input gate with one side state per pin, an XOR with two, and a cell with two outputs.
dict set char::functions nand3 [dict create about "NAND3." inputs {A B C} outputs {Y "!(A&B&C)"}]
dict set char::functions xor2 [dict create about "XOR2." inputs {A B} outputs {X "A^B"}]
dict set char::functions half [dict create about "Half adder." inputs {A B} outputs {S "A^B" COUT "A&B"}]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc stand_in {bench} {
    benches::$bench [limits::cells [file join $::cases cells.toml]] [file join $::cases netlist]
}

# Lines of a deck that start with the given prefix
proc lines_of {text prefix} {
    lsearch -all -inline -glob [split $text \n] $prefix*
}

proc without {text pattern} {
    join [lsearch -all -inline -not -regexp [split $text \n] $pattern] \n
}

# COMMITTED DECKS
foreach bench {edges flavours} {
    test bench-decks-committed-$bench "benches/$bench.sp is what the generator writes for signoff/central.toml" -body {
        set folder [file join $root build netlist]
        if {![file isdirectory $folder]} {
            error "no build/netlist: run make netlists"
        }
        set expected [benches::$bench [limits::cells [file join $root signoff central.toml]] $folder]
        benches::differences [read_text [file join $root benches $bench.sp]] $expected
    } -result {}

    test bench-decks-title-$bench "the first line of benches/$bench.sp names its generator" -body {
        string match "* written by benches/generate.tcl" [lindex [split [read_text [file join $root benches $bench.sp]] \n] 0]
    } -result 1
}

# ARCS AND SIDE STATES
test bench-decks-edges-instances "one instance per arc and side state, wired in each netlist's port order" -body {
    lines_of [stand_in edges] X
} -result [list \
    "Ximvt_f__nand3_1_A_B1C1 imvt_f__nand3_1_A_B1C1_in vpwr vpwr 0 0 vpwr vpwr imvt_f__nand3_1_A_B1C1 imvt_f__nand3_1" \
    "Ximvt_f__nand3_1_B_A1C1 vpwr imvt_f__nand3_1_B_A1C1_in vpwr 0 0 vpwr vpwr imvt_f__nand3_1_B_A1C1 imvt_f__nand3_1" \
    "Ximvt_f__nand3_1_C_A1B1 vpwr vpwr imvt_f__nand3_1_C_A1B1_in 0 0 vpwr vpwr imvt_f__nand3_1_C_A1B1 imvt_f__nand3_1" \
    "Ximvt_f__xor2_1_A_B0 imvt_f__xor2_1_A_B0 vpwr 0 0 imvt_f__xor2_1_A_B0_in 0 vpwr imvt_f__xor2_1" \
    "Ximvt_f__xor2_1_A_B1 imvt_f__xor2_1_A_B1 vpwr 0 vpwr imvt_f__xor2_1_A_B1_in 0 vpwr imvt_f__xor2_1" \
    "Ximvt_f__xor2_1_B_A0 imvt_f__xor2_1_B_A0 vpwr 0 imvt_f__xor2_1_B_A0_in 0 0 vpwr imvt_f__xor2_1" \
    "Ximvt_f__xor2_1_B_A1 imvt_f__xor2_1_B_A1 vpwr 0 imvt_f__xor2_1_B_A1_in vpwr 0 vpwr imvt_f__xor2_1" \
    "Ximvt_m__xor2_1_A_B0 imvt_m__xor2_1_A_B0_in 0 0 0 vpwr vpwr imvt_m__xor2_1_A_B0 imvt_m__xor2_1" \
    "Ximvt_m__xor2_1_A_B1 imvt_m__xor2_1_A_B1_in vpwr 0 0 vpwr vpwr imvt_m__xor2_1_A_B1 imvt_m__xor2_1" \
    "Ximvt_m__xor2_1_B_A0 0 imvt_m__xor2_1_B_A0_in 0 0 vpwr vpwr imvt_m__xor2_1_B_A0 imvt_m__xor2_1" \
    "Ximvt_m__xor2_1_B_A1 vpwr imvt_m__xor2_1_B_A1_in 0 0 vpwr vpwr imvt_m__xor2_1_B_A1 imvt_m__xor2_1"]

test bench-decks-edges-lists "the arcs list names each instance, and the cells list skips cells without inputs" -body {
    set text [stand_in edges]
    list [lines_of $text "setcs cells"] [llength [regexp -inline -line {^setcs arcs = \( (.*) \)$} $text]] \
        [lrange [lindex [regexp -inline -line {^setcs arcs = \( (.*) \)$} $text] 1] 0 5]
} -result {{{setcs cells = ( imvt_f__nand3_1 imvt_f__xor2_1 imvt_m__xor2_1 )}} 2 {imvt_f__nand3_1 A imvt_f__nand3_1_A_B1C1 imvt_f__nand3_1 B imvt_f__nand3_1_B_A1C1}}

test bench-decks-spec-load "every instance carries its cell's spec load from the cell table" -body {
    set saved $char::spec_loads
    dict set char::spec_loads xor2_1 0.02
    set loads [lmap line [lines_of [stand_in edges] C] {lrange $line 3 3}]
    set char::spec_loads $saved
    set loads
} -result {10f 10f 10f 20f 20f 20f 20f 20f 20f 20f 20f}

test bench-decks-spec-point "the ramp and the delay threshold come from the cell table" -body {
    set text [stand_in flavours]
    list [lines_of $text ".param ramp"] [lines_of $text "let half"]
} -result {{{.param ramp={0.1n/0.6}}} {{let half = supply * 0.5}}}

# INPUT VECTORS
test bench-decks-flavours-vectors "one leakage instance and supply per cell and input vector" -body {
    set text [stand_in flavours]
    list [lines_of $text Xleak_imvt_m__xor2_1] [lines_of $text "setcs vectors"] [lines_of $text "setcs functions"]
} -result [list [list \
    "Xleak_imvt_m__xor2_1_A0B0 0 0 0 0 vpwr_imvt_m__xor2_1_A0B0 vpwr_imvt_m__xor2_1_A0B0 leak_imvt_m__xor2_1_A0B0 imvt_m__xor2_1" \
    "Xleak_imvt_m__xor2_1_A0B1 0 vpwr 0 0 vpwr_imvt_m__xor2_1_A0B1 vpwr_imvt_m__xor2_1_A0B1 leak_imvt_m__xor2_1_A0B1 imvt_m__xor2_1" \
    "Xleak_imvt_m__xor2_1_A1B0 vpwr 0 0 0 vpwr_imvt_m__xor2_1_A1B0 vpwr_imvt_m__xor2_1_A1B0 leak_imvt_m__xor2_1_A1B0 imvt_m__xor2_1" \
    "Xleak_imvt_m__xor2_1_A1B1 vpwr vpwr 0 0 vpwr_imvt_m__xor2_1_A1B1 vpwr_imvt_m__xor2_1_A1B1 leak_imvt_m__xor2_1_A1B1 imvt_m__xor2_1"] \
    [list "setcs vectors = ( imvt_f__nand3_1 A0B0C0 imvt_f__nand3_1 A0B0C1 imvt_f__nand3_1 A0B1C0 imvt_f__nand3_1 A0B1C1 imvt_f__nand3_1 A1B0C0 imvt_f__nand3_1 A1B0C1 imvt_f__nand3_1 A1B1C0 imvt_f__nand3_1 A1B1C1 imvt_f__xor2_1 A0B0 imvt_f__xor2_1 A0B1 imvt_f__xor2_1 A1B0 imvt_f__xor2_1 A1B1 imvt_m__xor2_1 A0B0 imvt_m__xor2_1 A0B1 imvt_m__xor2_1 A1B0 imvt_m__xor2_1 A1B1 )"] \
    [list "setcs functions = ( xor2_1 )"]]

# DECKS HELD TO THE GENERATOR
test bench-decks-missing-side-state "a deck without one side state's instance fails" -body {
    set expected [stand_in edges]
    benches::differences [without $expected {^[VXC]\S*imvt_f__xor2_1_A_B1 }] $expected
} -result [list \
    "missing: VIN_imvt_f__xor2_1_A_B1 in imvt_f__xor2_1_A_B1_in 0" \
    "missing: Ximvt_f__xor2_1_A_B1 imvt_f__xor2_1_A_B1 vpwr 0 vpwr imvt_f__xor2_1_A_B1_in 0 vpwr imvt_f__xor2_1" \
    "missing: Cimvt_f__xor2_1_A_B1 imvt_f__xor2_1_A_B1 0 10f"]

test bench-decks-missing-vector "a deck without one input vector fails" -body {
    set expected [stand_in flavours]
    benches::differences [without $expected {^(VDD|Xleak)_imvt_f__nand3_1_A1B0C1 }] $expected
} -result [list \
    "missing: VDD_imvt_f__nand3_1_A1B0C1 vpwr_imvt_f__nand3_1_A1B0C1 0 {vdd}" \
    "missing: Xleak_imvt_f__nand3_1_A1B0C1 vpwr 0 vpwr 0 0 vpwr_imvt_f__nand3_1_A1B0C1 vpwr_imvt_f__nand3_1_A1B0C1 leak_imvt_f__nand3_1_A1B0C1 imvt_f__nand3_1"]

test bench-decks-extra-line "a deck with a line of its own fails" -body {
    set expected [stand_in edges]
    benches::differences "$expected\nCextra imvt_f__xor2_1_A_B1 0 1f" $expected
} -result {{extra: Cextra imvt_f__xor2_1_A_B1 0 1f}}

test bench-decks-order "a deck with its lines in another order fails" -body {
    set expected [stand_in edges]
    set lines [split $expected \n]
    set index [lsearch $lines Ximvt_f__xor2_1_A_B0*]
    set swapped [lreplace $lines $index [expr {$index + 1}] [lindex $lines [expr {$index + 1}]] [lindex $lines $index]]
    benches::differences [join $swapped \n] $expected
} -result {{the lines are in another order}}

# REFUSALS
test bench-decks-two-outputs "a cell with two outputs is refused" -body {
    benches::edges [limits::cells [file join $cases two_outputs.toml]] [file join $cases netlist]
} -returnCodes error -result {imvt_f__half_1: the benches time one output per cell, and the cell table gives 2}

test bench-decks-no-subckt "a netlist without the cell's subcircuit is refused" -body {
    benches::edges [limits::cells [file join $cases no_subckt.toml]] [file join $cases netlist]
} -returnCodes error -match glob -result {imvt_f__nand3_2: *has no .subckt imvt_f__nand3_2}

test bench-decks-missing-netlist "a cell without a netlist is refused" -body {
    benches::edges {imvt_f__nand3_1} [file join $cases nowhere]
} -returnCodes error -match glob -result {imvt_f__nand3_1: no extracted netlist *nowhere/imvt_f__nand3_1.spice}

test bench-decks-unknown-function "a cell whose function is not in the cell table is refused" -body {
    benches::flavours {imvt_f__nokit_1} [file join $cases netlist]
} -returnCodes error -result {imvt_f__nokit_1: no function 'nokit' in the cell table (char/cells.tcl)}

test bench-decks-command-fails "the command exits 1 and writes nothing when a netlist is missing" -body {
    set out [file join $root build tests bench_decks edges.sp]
    file delete -force [file dirname $out]
    set status [catch {exec [info nameofexecutable] $generator edges [file join $root signoff central.toml] \
        [file join $cases nowhere] $out 2>@1} message]
    list $status [file exists $out] [string match "benches: imvt_f__inv_1: *" $message]
} -result {1 0 1}

# THE README'S LOADS
test bench-decks-readme-loads "the README gives each built cell's own spec load from the cell table" -body {
    set text [read_text [file join $root README.md]]
    set problems {}
    set rows 0
    foreach line [split $text \n] {
        if {![regexp {^\| (imvt\w+) \|.*\| ([^|]+) \|$} $line -> cell load]} {
            continue
        }
        incr rows
        set outputs [dict size [dict get [char::function_of $cell] outputs]]
        set expected [expr {$outputs ? [char::number [expr {[char::spec_load $cell] * 1e3}]] : "none"}]
        if {[string trim $load] ne $expected} {
            lappend problems "$cell: $load fF in the README, $expected in the cell table"
        }
    }
    set cells [limits::cells [file join $root signoff central.toml]]
    if {$rows != [llength $cells]} {
        lappend problems "the README's table has $rows cells, signoff/central.toml [llength $cells]"
    }
    return $problems
} -result {}

cleanupTests
