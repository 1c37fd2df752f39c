package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tech/template.tcl
source magic/netlist.tcl

# POINTS OF THE LIBRARY
# Every device type, W and L of each cell, read from its exported netlist as the builders read it,
# with the fingers of that kind added up.
set points [dict create]
set expected [dict create]
foreach cell [exec make -s --no-print-directory cells] {
    set kinds [dict create]
    foreach device [dict get [imvt::netlist::read build/netlist/$cell.spice $cell] devices] {
        dict incr kinds [list [dict get $device type] [dict get $device w] [dict get $device l]] \
            [dict get $device fingers]
    }
    dict for {kind fingers} $kinds {
        lassign $kind type w l
        set name $cell/$type/$w
        dict set points $name [list [imvt::netlist::drawing_type $cell $type $w] $w $l $fingers none]
        dict set expected $name [list ok [list $type $fingers $fingers $w]]
    }
}

# One Magic run evaluates every case.
proc run_cases {} {
    global env points
    set env(IMVT_POINTS) $points
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set output [exec magic -dnull -noconsole -rcfile $magicrc tests/cases/fet_cases.tcl 2>@1]
    set results [dict create]
    foreach line [split $output \n] {
        if {[lindex $line 0] eq "CASE"} {
            dict set results [lindex $line 1] [lrange $line 2 end]
        }
    }
    return $results
}
set results [run_cases]

proc outcome {name} {
    global results
    if {![dict exists $results $name]} {
        return "missing case $name"
    }
    return [dict get $results $name]
}

proc refused {name parameter pattern} {
    lassign [outcome $name] status message
    return [expr {$status eq "error" && [string match "imvt: $parameter: *" $message] && [string match $pattern $message]}]
}

# REFUSED PARAMETERS
test fet-type "an unknown type is refused by name" -body {refused unknown_type type *nfet_01v8_hvt*} -result 1
test fet-lvt-floor "nfet_01v8_lvt at W 0.41 has no model" -body {refused lvt_below_floor w {*0.41*no model*}} -result 1
test fet-length "L 0.14 is below poly.1a" -body {refused length_below l *poly.1a*} -result 1
test fet-fingers-zero "nf 0 is refused" -body {refused fingers_zero nf *} -result 1
test fet-fingers-text "a finger count that is no number is refused" -body {refused fingers_text nf *} -result 1
test fet-share "an unknown share value is refused" -body {refused share_unknown share *top*} -result 1
test fet-grid "a width off the 0.005 um grid is refused" -body {refused width_off_grid w *grid*} -result 1
test fet-special-below "nfet_01v8 below 0.36 is refused by difftap.2" -body {refused special_below w *difftap.2*} -result 1
test fet-special-long "special_nfet_01v8 at L 0.18 is refused, past its last bin under hsa scaling" -body {refused special_long l *special_nfet_01v8*} -result 1
test fet-pfet-below "pfet_01v8 below 0.42 is refused by difftap.2" -body {refused pfet_below w *difftap.2*} -result 1
test fet-hvt-below "pfet_01v8_hvt below 0.42 is refused by difftap.2" -body {refused hvt_below w *difftap.2*} -result 1

# DRAWN POINTS
test fet-lvt-at-floor "nfet_01v8_lvt at W 0.42 is drawn" -body {outcome lvt_at_floor} -result {ok {nfet_01v8_lvt 1 1 0.42}}
test fet-length-floor "L 0.15 is drawn" -body {outcome length_at_floor} -result {ok {pfet_01v8 1 1 0.42}}
test fet-special "nfet_01v8 at W 0.40 is drawn as special_nfet_01v8" -body {outcome special_width} -result {ok {special_nfet_01v8 1 1 0.40}}
test fet-special-floor "nfet_01v8 at W 0.36 is drawn as special_nfet_01v8" -body {outcome special_floor} -result {ok {special_nfet_01v8 1 1 0.36}}
test fet-special-l "special_nfet_01v8 at L 0.175 is drawn" -body {outcome special_long_ok} -result {ok {special_nfet_01v8 1 1 0.40}}
test fet-share-both "two fingers open on both sides are drawn" -body {outcome share_both} -result {ok {nfet_01v8 2 2 0.42}}
test fet-hvt-two "two fingers of pfet_01v8_hvt are drawn" -body {outcome hvt_two} -result {ok {pfet_01v8_hvt 2 2 0.48}}

# POINTS OF THE LIBRARY
test fet-library-points "the library has devices to draw" -body {
    expr {[dict size $points] > 0}
} -result 1

dict for {name result} $expected {
    lassign [split $name /] cell type w
    test fet-$name "the $type of W $w in $cell is drawn as its netlist gives it" \
        -body [list outcome $name] -result $result
}

cleanupTests
