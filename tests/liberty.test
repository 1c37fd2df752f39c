package require tcltest
namespace import ::tcltest::*
configure {*}$argv

namespace eval ::liberty_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
uplevel #0 [list source [file join $::liberty_test::root tech template.tcl]]
uplevel #0 [list source [file join $::liberty_test::root char char.tcl]]
uplevel #0 [list source [file join $::liberty_test::root char verilog.tcl]]

# Input pin capacitance of every cell in a committed library, as cell -> pin -> pF.
proc ::liberty_test::capacitances {path} {
    set library [char::read_liberty $path]
    set result [dict create]
    foreach cell [char::groups $library cell] {
        foreach pin [char::groups $cell pin] {
            if {[char::attribute $pin direction] eq "input"} {
                dict set result [lindex $cell 2 0] [lindex $pin 2 0] [char::attribute $pin capacitance]
            }
        }
    }
    return $result
}

# CONSTANT INPUT CAPACITANCE
# The mixed and slow flavours keep each pin's capacitance within the template's gate width
# tolerance of the fast flavour's, at every corner of the committed libraries.
set corners [exec [info nameofexecutable] [file join $::liberty_test::root char run.tcl] corners]
foreach corner $corners {
    set fast [::liberty_test::capacitances [file join $::liberty_test::root lib imvt_f__$corner.lib]]
    foreach flavour {m s} {
        set path [file join $::liberty_test::root lib imvt_${flavour}__$corner.lib]
        dict for {cell pins} [::liberty_test::capacitances $path] {
            set reference [string map [list imvt_${flavour}__ imvt_f__] $cell]
            dict for {pin value} $pins {
                test liberty-capacitance-$cell-$pin-$corner "$cell pin $pin within the tolerance of $reference at $corner" -body {
                    set base [dict get $fast $reference $pin]
                    set excess [expr {100.0 * ($value - $base) / $base}]
                    expr {abs($excess) <= $::imvt::gate_width_tolerance
                        ? "within" : [format "%+.1f%% of %.4g pF" $excess $base]}
                } -result within
            }
        }
    }
}

cleanupTests
