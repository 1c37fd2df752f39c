package require tcltest
namespace import ::tcltest::*
configure {*}$argv

# INTERNAL ENERGY AGAINST A SECOND SIMULATION
# The committed tt Liberty's internal energy of imvt_s__nand3_1, A to Y with B and C at VPWR, at
# the fastest slew and the heaviest load of the cell's grid, against a deck of its own: the
# netlist that signoff extract writes, one straight input ramp per edge, windows of 16 ns in which
# the output settles to within 0.01% of the supply, steps of at most 0.5 ps, and ngspice without
# bypass. Each window's leakage is the supply's current at its end. The energy is what the supply
# delivers less that leakage over the window and, on the rising output, less the load's C V^2, as
# the README defines it. The entry must lie within 5% of it, or 0.05 fJ where it is near zero.
namespace eval ::energy_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable scratch [file join $root build tests energy]
    variable cell imvt_s__nand3_1
    variable corner tt
    variable window_ns 16
    variable settled_share 1e-4
    variable tolerance 0.05
    variable floor_fj 0.05
}
foreach file {char.tcl verilog.tcl} {
    uplevel #0 [list source [file join $::energy_test::root char $file]]
}

proc ::energy_test::deck {cell setting netlist slew load} {
    variable window_ns
    set vdd [dict get $setting supply]
    set ports [char::ports $netlist $cell]
    set map {A a B sides C sides VPWR vpwr VPB vpwr VGND 0 VNB 0 Y y}
    set nodes [lmap port $ports {
        if {![dict exists $map $port]} {
            error "$cell: unexpected port $port in $netlist"
        }
        dict get $map $port
    }]
    set ramp [char::ramp $slew]
    set t1 0.2
    set t2 [expr {$t1 + $ramp + $window_ns}]
    set end [expr {$t2 + $ramp + $window_ns}]
    return [join [list "second simulation of $cell internal energy" \
        ".lib [char::models] [dict get $setting section]" \
        ".include [file normalize $netlist]" \
        ".temp [dict get $setting temperature]" \
        ".options [limits::spice_options [file join $::energy_test::root signoff central.toml]] bypass=0" \
        "VPWR vpwr 0 $vdd" "VSIDES sides 0 $vdd" \
        "VA a 0 PWL(0 0 ${t1}n 0 [expr {$t1 + $ramp}]n $vdd ${t2}n $vdd [expr {$t2 + $ramp}]n 0)" \
        "Xcell $nodes $cell" "Cload y 0 ${load}p" \
        ".control" "set num_threads=1" "tran 0.5p [expr {$end + 0.01}]n 0 0.5p" \
        "meas tran charge_fall integ i(vpwr) from=${t1}n to=${t2}n" \
        "meas tran charge_rise integ i(vpwr) from=${t2}n to=${end}n" \
        "meas tran leak_fall find i(vpwr) at=${t2}n" "meas tran leak_rise find i(vpwr) at=${end}n" \
        "meas tran end_fall find v(y) at=${t2}n" "meas tran end_rise find v(y) at=${end}n" \
        "echo \"energy span_fall=[expr {($t2 - $t1) * 1e-9}] span_rise=[expr {($end - $t2) * 1e-9}]\
            charge_fall=\$&charge_fall charge_rise=\$&charge_rise leak_fall=\$&leak_fall\
            leak_rise=\$&leak_rise end_fall=\$&end_fall end_rise=\$&end_rise\"" \
        ".endc" ".end"] \n]\n
}

# Energies in fJ of the falling and the rising output, from the deck's record.
proc ::energy_test::energies {text vdd load} {
    variable settled_share
    set lines [regexp -all -inline -line {^energy .*$} $text]
    if {[llength $lines] != 1} {
        error "the second simulation printed [llength $lines] energy records"
    }
    set values [char::fields [lindex $lines 0] "energy record"]
    foreach key {span_fall span_rise charge_fall charge_rise leak_fall leak_rise end_fall end_rise} {
        char::need_number $values $key "energy record"
    }
    dict with values {}
    foreach {edge level target} [list fall $end_fall 0.0 rise $end_rise $vdd] {
        if {abs($level - $target) > $settled_share * $vdd} {
            error "the output ends the $edge window at $level V, not within [expr {100 * $settled_share}]% of $target V"
        }
    }
    set fall [expr {-($charge_fall - $leak_fall * $span_fall) * $vdd}]
    set rise [expr {-($charge_rise - $leak_rise * $span_rise) * $vdd - $load * 1e-12 * $vdd * $vdd}]
    return [dict create fall [expr {$fall * 1e15}] rise [expr {$rise * 1e15}]]
}

# The entry in fJ of the Liberty's internal_power of pin Y related to A.
proc ::energy_test::entry {path cell direction slew load} {
    set library [char::read_liberty $path]
    set found [lsearch -all -inline -index 2 [char::groups $library cell] $cell]
    if {[llength $found] != 1} {
        error "$path has [llength $found] cells $cell"
    }
    set pins [lsearch -all -inline -index 2 [char::groups [lindex $found 0] pin] Y]
    if {[llength $pins] != 1} {
        error "$path: $cell has [llength $pins] pins Y"
    }
    set groups [lmap group [char::groups [lindex $pins 0] internal_power] {
        expr {[char::attribute $group related_pin] eq "A" ? $group : [continue]}
    }]
    if {[llength $groups] != 1} {
        error "$path: $cell pin Y has [llength $groups] internal_power groups related to A"
    }
    set tables [char::groups [lindex $groups 0] ${direction}_power]
    if {[llength $tables] != 1} {
        error "$path: $cell A to Y has [llength $tables] ${direction}_power tables"
    }
    return [expr {1e3 * [char::lookup [lindex $tables 0] $slew $load "$cell A to Y $direction" $library]}]
}

proc ::energy_test::second_simulation {} {
    variable root
    variable scratch
    variable cell
    variable corner
    variable result
    if {[info exists result]} {
        return $result
    }
    set netlist [file join $root build extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "no extracted netlist $netlist: run make first"
    }
    set setting [dict get [limits::corners [file join $root signoff central.limits.toml]] $corner]
    set grid [char::grid_of $cell]
    set slew [lindex [dict get $grid slews] 0]
    set load [lindex [dict get $grid loads] end]
    file delete -force $scratch
    set run [char::start_deck [deck $cell $setting $netlist $slew $load] $scratch $cell]
    set text [char::finish_deck $run "second simulation of $cell"]
    set result [dict create slew $slew load $load \
        energies [energies $text [dict get $setting supply] $load]]
    return $result
}

# ok, or the miss with both figures in fJ
proc ::energy_test::verdict {direction slew load liberty simulated} {
    variable tolerance
    variable floor_fj
    set error [expr {abs($liberty - $simulated)}]
    if {$error > $floor_fj && $error > $tolerance * abs($simulated)} {
        return [format "%s at slew %s ns, load %s pF: Liberty %.4f fJ, second simulation %.4f fJ (%+.1f%%)" \
            $direction $slew $load $liberty $simulated [expr {100 * ($liberty - $simulated) / abs($simulated)}]]
    }
    return ok
}

proc ::energy_test::compare {direction} {
    variable root
    variable cell
    variable corner
    set result [second_simulation]
    set slew [dict get $result slew]
    set load [dict get $result load]
    set group [string range $cell 0 [string first __ $cell]-1]
    set liberty [entry [file join $root lib ${group}__$corner.lib] $cell $direction $slew $load]
    return [verdict $direction $slew $load $liberty [dict get $result energies $direction]]
}

# THE CHECK'S OWN CASES
# 5% of 1 fJ, and 0.05 fJ where 5% is less, each with a case just inside and one just past.
foreach {name liberty simulated result} {
    inside 1.049 1.0 ok
    past 1.051 1.0 {rise at slew 0.01 ns, load 0.08 pF: Liberty 1.0510 fJ, second simulation 1.0000 fJ (+5.1%)}
    below 0.949 1.0 {rise at slew 0.01 ns, load 0.08 pF: Liberty 0.9490 fJ, second simulation 1.0000 fJ (-5.1%)}
    floor-inside 0.149 0.1 ok
    floor-past 0.151 0.1 {rise at slew 0.01 ns, load 0.08 pF: Liberty 0.1510 fJ, second simulation 0.1000 fJ (+51.0%)}
} {
    test energy-verdict-$name "Liberty $liberty fJ against $simulated fJ" -body {
        ::energy_test::verdict rise 0.01 0.08 $liberty $simulated
    } -result $result
}

# A record at 2 V and 0.01 pF with 10 ns windows and 0.1 nA of leakage, 0.001 fC a window: the
# fall draws 1 fC, so 2 fJ - 0.002 fJ = 1.998 fJ; the rise draws 51 fC, so 102 fJ - 0.002 fJ less
# the load's C V^2 of 40 fJ = 61.998 fJ.
proc ::energy_test::record {args} {
    set values [dict create span_fall 1e-8 span_rise 1e-8 charge_fall -1e-15 charge_rise -5.1e-14 \
        leak_fall -1e-10 leak_rise -1e-10 end_fall 0.0001 end_rise 1.9999]
    return "energy [join [lmap {key value} [dict merge $values $args] {string cat $key=$value}]]"
}

test energy-record-hand "a record's energies against a hand calculation" -body {
    dict map {edge value} [::energy_test::energies [::energy_test::record] 2.0 0.01] {format %.6g $value}
} -result {fall 1.998 rise 61.998}

foreach {name text message} [list \
    missing "no record" {the second simulation printed 0 energy records} \
    garbled [::energy_test::record charge_rise nan] {energy record: charge_rise is 'nan', not a number (a failed measure)} \
    unsettled [::energy_test::record end_rise 1.99979] {the output ends the rise window at 1.99979 V, not within 0.01% of 2.0 V}] {
    test energy-record-$name "a $name record fails" -body {
        ::energy_test::energies $text 2.0 0.01
    } -returnCodes error -result $message
}

# tests/cases/char/small.lib holds imvt_f__inv_1 with timing and no internal_power.
foreach {name cell message} {
    no-cell imvt_s__nand3_1 {*/tests/cases/char/small.lib has 0 cells imvt_s__nand3_1}
    no-power imvt_f__inv_1 {*/tests/cases/char/small.lib: imvt_f__inv_1 pin Y has 0 internal_power groups related to A}
} {
    test energy-entry-$name "a Liberty with $name fails" -body {
        ::energy_test::entry [file join $::energy_test::root tests cases char small.lib] $cell rise 0.01 0.08
    } -returnCodes error -match glob -result $message
}

foreach direction {rise fall} {
    test energy-imvt_s__nand3_1-A-$direction "the tt Liberty's $direction energy of imvt_s__nand3_1 A to Y at the\
            fastest slew and heaviest load is within 5% of a second simulation" -body {
        ::energy_test::compare $direction
    } -result ok
}

cleanupTests
