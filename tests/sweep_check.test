package require tcltest
namespace import ::tcltest::*
configure {*}$argv

namespace eval ::sweep_check_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases sweep_check]
    variable expected [file join $cases expected.txt]
    variable extracted [file join $cases extracted]
    variable stacks [file join $cases stack]
    variable script [file join $root sweep check.tcl]
}
uplevel #0 [list source $::sweep_check_test::script]

# HELPERS
proc ::sweep_check_test::reader {name} {
    variable cases
    return [file join $cases reader $name.spice]
}

proc ::sweep_check_test::garbled {name} {
    variable cases
    return [file join $cases garbled $name.txt]
}

proc ::sweep_check_test::point {name} {
    variable expected
    variable extracted
    return [sweep::check::run $expected $extracted [list $name]]
}

proc ::sweep_check_test::stack {name} {
    variable stacks
    return [sweep::check::run [file join $stacks expected.txt] $stacks [list $name]]
}

# The exit code of the script and its output, stderr merged in.
proc ::sweep_check_test::cli {args} {
    variable script
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error $output
        }
        set code [lindex $errorcode 2]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code [split $output \n]]
}

# READING EXTRACTED NETLISTS
test sweep-check-read-example "the ports and fingers of a netlist as signoff writes it" -body {
    sweep::check::read_extracted [::sweep_check_test::reader p_n1] p_n1
} -result {ports {G D S B} devices {{name X0 type nfet_01v8_lvt w 0.420 l 0.150 drain S gate G source D bulk B} {name X1 type nfet_01v8_lvt w 0.420 l 0.150 drain D gate G source S bulk B}}}

test sweep-check-read-continued "continuation lines join, and a net that is no port keeps its name" -body {
    sweep::check::read_extracted [::sweep_check_test::reader continued] p_n1
} -result {ports {G D S B} devices {{name X0 type nfet_01v8_lvt w 0.420 l 0.150 drain S gate G source a_n38_n47# bulk B}}}

test sweep-check-read-internal "the comparison reads a net that is no port as internal" -body {
    set extracted [sweep::check::read_extracted [::sweep_check_test::reader continued] p_n1]
    sweep::check::key [sweep::check::internal [lindex [dict get $extracted devices] 0] [dict get $extracted ports]]
} -result {nfet_01v8_lvt w 0.420 l 0.150 gate G between S and internal on B}

foreach {name message} {
    unknown_element {line 4: unparsed 'V1 D 0 1.8'}
    model_kit {line 3: X0: model sky130_fd_pr__nfet_g5v0d10v5 is not a kit fet of the template}
    model_foreign {line 3: X0: model nmos_lvt is not a kit fet of the template}
    width_missing {line 3: X0 has no w}
    width_unit {line 3: X0: w '0.42u' is not a length in um}
    length_nan {line 3: X0: l 'NaN' is not a length in um}
    width_off_grid {line 3: X0: w 0.4213 um is off the 0.005 um grid}
    multiplier {line 3: X0 has m=2, where each finger is a device}
    parameters {line 3: X0: unparsed parameters 'ad=0.1113 pd as=0.0588 ps=0.7 w=0.42 l=0.15'}
    subckt_missing {: no .subckt p_n1}
    subckt_other {line 2: .subckt p_n2, not p_n1}
    subckt_second {line 6: a second .subckt}
    device_after_ends {line 5: 'X0 S G D B sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15' outside .subckt p_n1}
    port_internal {line 2: a port named internal cannot be told from a net inside the cell}
} {
    test sweep-check-read-$name "$name.spice fails on its line" -body {
        set path [::sweep_check_test::reader $name]
        list [catch {sweep::check::read_extracted $path p_n1} result] $result
    } -result [list 1 "[::sweep_check_test::reader $name][expr {[string index $message 0] eq ":" ? "" : " "}]$message"]
}

# READING THE EXPECTED FILE
test sweep-check-expected-case-file "the case file gives every point in order, W and L on the grid" -body {
    set points [sweep::check::read_expected $::sweep_check_test::expected]
    list [dict keys $points] [dict get $points series]
} -result {{fingers_both_orders special series via fingers_fewer fingers_more type_wrong width_step length_step gate_port gate_internal guard_stray netlist_missing garbled ends_missing} {devices {{type nfet_01v8_lvt w 0.420 l 0.150 fingers 1 drain D gate A1 source {} bulk B} {type nfet_01v8_lvt w 0.420 l 0.150 fingers 1 drain {} gate A2 source S bulk B}} stack {}}}

test sweep-check-expected-stack "a stack point gives its chains after its devices" -body {
    set points [sweep::check::read_expected [file join $::sweep_check_test::stacks expected.txt]]
    list [dict keys $points] [dict get $points stack_clean stack] [llength [dict get $points stack_clean devices]]
} -result {{stack_clean stack_swapped stack_missing stack_extra stack_short stack_ungrouped stack_single stack_middle stack_gates} {polarity n output D rail S types {nfet_01v8_lvt nfet_01v8_lvt nfet_01v8} gates {G1 G2 G3} chains 2} 3}

foreach {name message} {
    brace {line 3: not a point, its list of devices and an optional stack}
    unwrapped {line 2: p_n2: device 'type' does not give each of type w l fingers drain gate source bulk once}
    bulk_missing {line 2: p_n2: device 'type nfet_01v8_lvt w 0.42 l 0.15 fingers 1 drain D gate G source S' does not give each of type w l fingers drain gate source bulk once}
    fingers_zero {line 2: p_n2: fingers '0' is not a whole number of at least 1}
    type_unknown {line 2: p_n2: type 'nfet_01v8_hvt' is not a kit fet of the template}
    length_off_grid {line 2: p_n2: l 0.1525 um is off the 0.005 um grid}
    gate_internal {line 2: p_n2: gate is 'internal', where a net inside the cell is written ''}
    twice {line 3: p_n1 is given twice}
    stack_items {line 2: not a point, its list of devices and an optional stack}
    stack_odd {line 2: p_s1: stack 'polarity n output D rail S types nfet_01v8 gates G1 chains' is not a dict that gives each key once}
    stack_twice {line 2: p_s1: stack 'polarity n output D rail S types nfet_01v8 gates G1 chains 2 chains 1' is not a dict that gives each key once}
    stack_key_unknown {line 2: p_s1: stack key 'w' is none of polarity output rail types gates chains}
    stack_key_missing {line 2: p_s1: the stack gives no rail}
    stack_polarity {line 2: p_s1: stack polarity 'nfet' is not n or p}
    stack_output_empty {line 2: p_s1: stack output '' is not a net name}
    stack_same_ends {line 2: p_s1: the stack's output and rail are both D}
    stack_types_empty {line 2: p_s1: stack types '' is not a list of at least one type}
    stack_type_unknown {line 2: p_s1: stack type 'nfet_01v8_hvt' is not a kit fet of the template}
    stack_type_polarity {line 2: p_s1: stack type pfet_01v8 is a pfet, in a stack of polarity n}
    stack_chains_zero {line 2: p_s1: stack chains '0' is not a whole number of at least 1}
    stack_chains_fraction {line 2: p_s1: stack chains '1.5' is not a whole number of at least 1}
} {
    test sweep-check-expected-$name "a garbled expected file fails on its line: $name" -body {
        list [catch {sweep::check::read_expected [::sweep_check_test::garbled $name]} result] $result
    } -result [list 1 "[::sweep_check_test::garbled $name] $message"]
}

test sweep-check-expected-empty "an expected file without points is no pass" -body {
    set path [::sweep_check_test::garbled empty]
    list [catch {sweep::check::run $path $::sweep_check_test::extracted {}} result] [expr {$result eq "$path: no points"}]
} -result {1 1}

test sweep-check-expected-missing "a missing expected file fails with its path" -body {
    set path [file join $::sweep_check_test::cases none.txt]
    list [catch {sweep::check::read_expected $path} result] [expr {$result eq "cannot read the expected file $path"}]
} -result {1 1}

# COMPARISON
test sweep-check-compare-grid "W and L compare on the 0.005 um grid" -body {
    set expected {{type nfet_01v8_lvt w 0.42 l 0.15 fingers 1 drain D gate G source S bulk B}}
    list \
        [sweep::check::compare p_n1 $expected {{type nfet_01v8_lvt w 0.4200 l 0.150 drain S gate G source D bulk B}} {G D S B}] \
        [sweep::check::compare p_n1 $expected {{type nfet_01v8_lvt w 0.425 l 0.15 drain S gate G source D bulk B}} {G D S B}]
} -result {{} {{p_n1: 0 of nfet_01v8_lvt w 0.420 l 0.150 gate G between D and S on B, 1 expected} {p_n1: 1 of nfet_01v8_lvt w 0.425 l 0.150 gate G between D and S on B, 0 expected}}}

foreach name {fingers_both_orders special series via} {
    test sweep-check-pass-$name "$name extracts as expected" -body {
        ::sweep_check_test::point $name
    } -result {checked 1 findings {} errors {}}
}

foreach {name findings} {
    fingers_fewer {
        {fingers_fewer: 1 of nfet_01v8_lvt w 0.420 l 0.150 gate G between D and S on B, 2 expected}
    }
    fingers_more {
        {fingers_more: 3 of nfet_01v8_lvt w 0.420 l 0.150 gate G between D and S on B, 2 expected}
    }
    type_wrong {
        {type_wrong: 1 of nfet_01v8 w 0.420 l 0.150 gate G between D and S on B, 0 expected}
        {type_wrong: 0 of nfet_01v8_lvt w 0.420 l 0.150 gate G between D and S on B, 1 expected}
    }
    width_step {
        {width_step: 0 of pfet_01v8_hvt w 0.420 l 0.150 gate G between D and S on B, 1 expected}
        {width_step: 1 of pfet_01v8_hvt w 0.425 l 0.150 gate G between D and S on B, 0 expected}
    }
    length_step {
        {length_step: 0 of nfet_01v8 w 0.420 l 0.150 gate G between D and S on B, 1 expected}
        {length_step: 1 of nfet_01v8 w 0.420 l 0.155 gate G between D and S on B, 0 expected}
    }
    gate_port {
        {gate_port: 1 of pfet_01v8 w 0.420 l 0.150 gate D between D and S on B, 0 expected}
        {gate_port: 0 of pfet_01v8 w 0.420 l 0.150 gate G between D and S on B, 1 expected}
    }
    gate_internal {
        {gate_internal: 0 of nfet_01v8_lvt w 0.420 l 0.150 gate G between D and S on B, 1 expected}
        {gate_internal: 1 of nfet_01v8_lvt w 0.420 l 0.150 gate internal between D and S on B, 0 expected}
    }
    guard_stray {
        {guard_stray: 1 of nfet_01v8 w 0.420 l 0.150 gate internal between internal and internal on VNB, 0 expected}
    }
} {
    test sweep-check-find-$name "$name gives its findings" -body {
        ::sweep_check_test::point $name
    } -result [dict create checked 1 findings [list {*}$findings] errors {}]
}

# STACK CHAINS
foreach name {stack_clean stack_single} {
    test sweep-check-stack-pass-$name "$name extracts with its chains as expected" -body {
        ::sweep_check_test::stack $name
    } -result {checked 1 findings {} errors {}}
}

foreach {name findings} {
    stack_swapped {
        {stack_swapped: 1 of nfet_01v8 w 0.420 l 0.150 gate G1 between D and internal on B, 0 expected}
        {stack_swapped: 1 of nfet_01v8 w 0.420 l 0.150 gate G3 between S and internal on B, 2 expected}
        {stack_swapped: 1 of nfet_01v8_lvt w 0.420 l 0.150 gate G1 between D and internal on B, 2 expected}
        {stack_swapped: 1 of nfet_01v8_lvt w 0.420 l 0.150 gate G3 between S and internal on B, 0 expected}
        {stack_swapped: chain 2 reads nfet_01v8 nfet_01v8_lvt nfet_01v8_lvt from D, nfet_01v8_lvt nfet_01v8_lvt nfet_01v8 expected}
    }
    stack_middle {
        {stack_middle: chain 1 reads nfet_01v8_lvt nfet_01v8 nfet_01v8_lvt nfet_01v8 from D, nfet_01v8_lvt nfet_01v8_lvt nfet_01v8 nfet_01v8 expected}
        {stack_middle: chain 1 reads gates G1 G3 G2 G4 from D, G1 G2 G3 G4 expected}
    }
    stack_gates {
        {stack_gates: chain 1 reads gates G1 G3 G2 G4 from D, G1 G2 G3 G4 expected}
    }
    stack_missing {
        {stack_missing: 1 of nfet_01v8 w 0.420 l 0.150 gate G3 between S and internal on B, 2 expected}
        {stack_missing: 1 of nfet_01v8_lvt w 0.420 l 0.150 gate G1 between D and internal on B, 2 expected}
        {stack_missing: 1 of nfet_01v8_lvt w 0.420 l 0.150 gate G2 between internal and internal on B, 2 expected}
        {stack_missing: 1 chain from D to S, 2 expected}
    }
    stack_extra {
        {stack_extra: 3 of nfet_01v8 w 0.420 l 0.150 gate G3 between S and internal on B, 2 expected}
        {stack_extra: 3 of nfet_01v8_lvt w 0.420 l 0.150 gate G1 between D and internal on B, 2 expected}
        {stack_extra: 3 of nfet_01v8_lvt w 0.420 l 0.150 gate G2 between internal and internal on B, 2 expected}
        {stack_extra: 3 chains from D to S, 2 expected}
    }
    stack_short {
        {stack_short: 1 of nfet_01v8_lvt w 0.420 l 0.150 gate G1 between D and internal on B, 2 expected}
        {stack_short: 1 of nfet_01v8_lvt w 0.420 l 0.150 gate G2 between D and internal on B, 0 expected}
        {stack_short: 1 of nfet_01v8_lvt w 0.420 l 0.150 gate G2 between internal and internal on B, 2 expected}
        {stack_short: chain 2 reads nfet_01v8_lvt nfet_01v8 from D, nfet_01v8_lvt nfet_01v8_lvt nfet_01v8 expected}
        {stack_short: chain 2 reads gates G2 G3 from D, G1 G2 G3 expected}
    }
} {
    test sweep-check-stack-find-$name "$name gives its findings" -body {
        ::sweep_check_test::stack $name
    } -result [dict create checked 1 findings [list {*}$findings] errors {}]
}

test sweep-check-stack-ungrouped "a stack netlist that cannot be grouped into chains is an error" -body {
    ::sweep_check_test::stack stack_ungrouped
} -result {checked 0 findings {} errors {{stack_ungrouped: inner node a_125_47# joins 3 devices (X0, X1, X6), where a chain node joins exactly two}}}

# POINTS THAT CANNOT BE CHECKED
foreach {name message} {
    netlist_missing {netlist_missing: no extracted netlist EXTRACTED/netlist_missing.spice}
    garbled {garbled: EXTRACTED/garbled.spice line 4: unparsed device 'X1 D G S B'}
    ends_missing {ends_missing: EXTRACTED/ends_missing.spice: no .ends for ends_missing}
    unlisted {unlisted: no line in EXPECTED}
} {
    test sweep-check-error-$name "$name is an error, not a pass" -body {
        ::sweep_check_test::point $name
    } -result [dict create checked 0 findings {} errors [list [string map [list \
        EXTRACTED $::sweep_check_test::extracted EXPECTED $::sweep_check_test::expected] $message]]]
}

test sweep-check-all-points "a run over the whole file also names a netlist without a line" -body {
    set result [sweep::check::run $::sweep_check_test::expected $::sweep_check_test::extracted {}]
    list [dict get $result checked] [llength [dict get $result findings]] \
        [lmap message [dict get $result errors] {lindex [split $message :] 0}]
} -result {12 13 {unlisted netlist_missing garbled ends_missing}}

# SCRIPT
test sweep-check-cli-pass "the script exits 0 on points that extract as expected" -body {
    lassign [::sweep_check_test::cli $::sweep_check_test::expected $::sweep_check_test::extracted \
        fingers_both_orders special series via] code lines
    list $code [lindex $lines end]
} -result {0 {4 points checked, 0 findings}}

test sweep-check-cli-all "the script over every point prints findings and errors and exits 1" -body {
    lassign [::sweep_check_test::cli $::sweep_check_test::expected $::sweep_check_test::extracted] code lines
    list $code [llength $lines] [lindex $lines end]
} -result {1 18 {12 points checked, 13 findings}}

test sweep-check-cli-stack-pass "the script exits 0 on stack points whose chains extract as expected" -body {
    set folder $::sweep_check_test::stacks
    lassign [::sweep_check_test::cli [file join $folder expected.txt] $folder stack_clean stack_single] code lines
    list $code $lines
} -result {0 {{2 points checked, 0 findings}}}

test sweep-check-cli-stack-finding "the script exits 1 on a chain that is missing" -body {
    set folder $::sweep_check_test::stacks
    lassign [::sweep_check_test::cli [file join $folder expected.txt] $folder stack_missing] code lines
    list $code [lindex $lines end-1] [lindex $lines end]
} -result {1 {stack_missing: 1 chain from D to S, 2 expected} {1 points checked, 4 findings}}

test sweep-check-cli-stack-ungrouped "the script exits 1 on a stack netlist that cannot be grouped" -body {
    set folder $::sweep_check_test::stacks
    lassign [::sweep_check_test::cli [file join $folder expected.txt] $folder stack_clean stack_ungrouped] code lines
    list $code $lines
} -result {1 {{stack_ungrouped: inner node a_125_47# joins 3 devices (X0, X1, X6), where a chain node joins exactly two} {1 points checked, 0 findings}}}

test sweep-check-cli-stack-all "the script over every stack point exits 1" -body {
    set folder $::sweep_check_test::stacks
    lassign [::sweep_check_test::cli [file join $folder expected.txt] $folder] code lines
    list $code [lindex $lines end]
} -result {1 {8 points checked, 21 findings}}

test sweep-check-cli-unlisted "a named point without a line in the expected file fails the script" -body {
    lassign [::sweep_check_test::cli $::sweep_check_test::expected $::sweep_check_test::extracted via nowhere] code lines
    list $code [lindex $lines 0] [lindex $lines end]
} -result [list 1 "nowhere: no line in $::sweep_check_test::expected" {1 points checked, 0 findings}]

test sweep-check-cli-garbled "a garbled expected file fails the script before any point" -body {
    lassign [::sweep_check_test::cli [::sweep_check_test::garbled brace] $::sweep_check_test::extracted] code lines
    list $code $lines
} -result [list 1 [list "[::sweep_check_test::garbled brace] line 3: not a point, its list of devices and an optional stack"]]

test sweep-check-cli-usage "the script without its arguments prints its usage" -body {
    ::sweep_check_test::cli
} -result {1 {{usage: tclsh sweep/check.tcl EXPECTED_FILE EXTRACTED_DIR [POINT ...]}}}

cleanupTests
