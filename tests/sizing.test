package require tcltest
namespace import ::tcltest::*
configure {*}$argv

namespace eval ::sizing_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases sizing]
    variable scratch [file join $root build tests sizing]
}
uplevel #0 [list source [file join $::sizing_test::root benches sizing choice.tcl]]
uplevel #0 [list source [file join $::sizing_test::root magic netlist.tcl]]

# HELPERS
proc ::sizing_test::case {name} {
    variable cases
    return [file join $cases $name.txt]
}

# Copy of a case with its data lines in the opposite order.
proc ::sizing_test::reversed {name} {
    variable scratch
    set handle [open [case $name]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set comments [lsearch -all -inline -glob $lines #*]
    set data [lsearch -all -inline -not -glob $lines #*]
    file mkdir $scratch
    set path [file join $scratch ${name}_reversed.txt]
    set handle [open $path w]
    puts $handle [join [concat $comments [lreverse $data]] \n]
    close $handle
    return $path
}

proc ::sizing_test::path {name order} {
    return [expr {$order eq "reversed" ? [reversed $name] : [case $name]}]
}

# The pick of an assignment as {n_fingers n_width p_fingers p_width}, or none.
proc ::sizing_test::pick {result name} {
    set row [dict get $result choices $name row]
    if {$row eq ""} {
        return none
    }
    return [sizing::describe [dict get $row sizing]]
}

proc ::sizing_test::picks {name order assignments} {
    set result [sizing::choose_table [path $name $order]]
    return [lmap assignment $assignments {pick $result $assignment}]
}

# GEOMETRY
test sizing-sites-two-columns "two gate columns per device fit in three sites" -body {
    list [sizing::sites {1 84 1 84}] [sizing::sites {2 84 2 123}] [sizing::sites {1 84 2 96}]
} -result {3 3 3}

test sizing-sites-three-columns "a third gate column on either device takes four sites" -body {
    list [sizing::sites {3 84 1 84}] [sizing::sites {1 84 3 84}] [sizing::sites {3 111 3 123}]
} -result {4 4 4}

test sizing-special-device "nfet_01v8 below 0.42 um is special_nfet_01v8" -body {
    list [sizing::devices slow {1 72 3 87}] [sizing::devices slow {1 83 3 87}] \
        [sizing::devices slow {1 84 3 87}] [sizing::devices fast {1 84 2 123}]
} -result {{special_nfet_01v8 pfet_01v8_hvt} {special_nfet_01v8 pfet_01v8_hvt} {nfet_01v8 pfet_01v8_hvt} {nfet_01v8_lvt pfet_01v8}}

test sizing-finger-ranges "finger ranges of the row" -body {
    lmap type {nfet_01v8_lvt nfet_01v8 pfet_01v8 pfet_01v8_hvt} {
        lmap width [sizing::finger_range $type] {sizing::microns $width}
    }
} -result {{0.42 0.42} {0.36 0.555} {0.42 0.615} {0.42 0.48}}

# CHOICE IN BOTH ORDERS
foreach order {given reversed} {
    test sizing-band-$order "the lower band-to-limit ratio wins, table $order" -body {
        ::sizing_test::picks band $order slow
    } -result {{2 0.38 2 0.42}}

    test sizing-sites-$order "a three-site sizing inside the band wins over a better four-site one, table $order" -body {
        ::sizing_test::picks sites $order slow
    } -result {{2 0.38 2 0.42}}

    test sizing-sites-outside-$order "four sites when no three-site sizing meets the band, table $order" -body {
        ::sizing_test::picks sites_outside $order slow
    } -result {{1 0.36 3 0.42}}

    test sizing-sites-none-$order "with no sizing inside the band the centred one is kept and missed, table $order" -body {
        set result [sizing::choose_table [::sizing_test::path sites_none $order]]
        list [::sizing_test::pick $result slow] [dict get $result choices slow reasons]
    } -result {{1 0.36 3 0.42} {{band +12.0% at tt}}}

    test sizing-fast-sites-$order "the fast flavour keeps three sites and sets the total, table $order" -body {
        set result [sizing::choose_table [::sizing_test::path fast_sites $order]]
        list [::sizing_test::pick $result fast] [sizing::microns [dict get $result target]]
    } -result {{1 0.42 2 0.615} 1.65}

    test sizing-leakage-$order "the mixed assignment that leaks less wins, table $order" -body {
        dict get [sizing::choose_table [::sizing_test::path leakage $order]] mixed
    } -result mixed_lh

    test sizing-leakage-swapped-$order "the other mixed assignment wins when it leaks less, table $order" -body {
        dict get [sizing::choose_table [::sizing_test::path leakage_swapped $order]] mixed
    } -result mixed_hl

    test sizing-ratio-$order "a slow worst arc loses despite less leakage, table $order" -body {
        set result [sizing::choose_table [::sizing_test::path ratio $order]]
        list [dict get $result mixed] [dict get $result choices mixed_lh reasons]
    } -result {mixed_hl {{worst arc 1.259 times the fast one at ss}}}

    test sizing-ratio-swapped-$order "the ratio rule applies to either mixed assignment, table $order" -body {
        set result [sizing::choose_table [::sizing_test::path ratio_swapped $order]]
        list [dict get $result mixed] [dict get $result choices mixed_hl reasons]
    } -result {mixed_lh {{worst arc 1.250 times the fast one at tt}}}
}

# LIMITS
test sizing-band-edge-past "a band of 10.01% at tt and -25.01% at ss is outside" -body {
    set result [sizing::choose_table [::sizing_test::case band_edge_past]]
    list [::sizing_test::pick $result slow] [::sizing_test::pick $result mixed_hl]
} -result {{1 0.36 3 0.42} {1 0.47 3 0.42}}

test sizing-band-edge-inside "a band of 9.99% at tt and -24.99% at ss is inside" -body {
    set result [sizing::choose_table [::sizing_test::case band_edge_inside]]
    list [::sizing_test::pick $result slow] [::sizing_test::pick $result mixed_hl]
} -result {{2 0.38 2 0.42} {1 0.47 2 0.59}}

test sizing-ratio-edge-past "a worst arc 1.201 times the fast one fails the mixed rule" -body {
    set result [sizing::choose_table [::sizing_test::case ratio_edge_past]]
    list [dict get $result mixed] [dict get $result choices mixed_lh reasons]
} -result {mixed_hl {{worst arc 1.201 times the fast one at ss}}}

test sizing-ratio-edge-inside "a worst arc 1.199 times the fast one meets the mixed rule" -body {
    set result [sizing::choose_table [::sizing_test::case ratio_edge_inside]]
    list [dict get $result mixed] [dict get $result choices mixed_lh reasons]
} -result {mixed_lh {}}

test sizing-ratio-fall-past "a worst fall 1.201 times the fast worst arc fails the mixed rule" -body {
    set result [sizing::choose_table [::sizing_test::case ratio_fall_past]]
    list [dict get $result mixed] [dict get $result choices mixed_lh reasons]
} -result {mixed_hl {{worst arc 1.201 times the fast one at ss}}}

test sizing-ratio-fall-inside "a worst fall 1.199 times the fast worst arc meets the mixed rule" -body {
    set result [sizing::choose_table [::sizing_test::case ratio_fall_inside]]
    list [dict get $result mixed] [dict get $result choices mixed_lh reasons]
} -result {mixed_lh {}}

test sizing-leakage-edge-past "a mean leakage 0.991 times the fast one at tt fails the mixed rule" -body {
    set result [sizing::choose_table [::sizing_test::case leakage_edge_past]]
    list [dict get $result mixed] [dict get $result choices mixed_hl reasons]
} -result {{} {{mean leakage 0.991 times the fast one at tt}}}

test sizing-leakage-edge-past-ss "a mean leakage 0.991 times the fast one at ss fails the mixed rule" -body {
    set result [sizing::choose_table [::sizing_test::case leakage_edge_past_ss]]
    list [dict get $result mixed] [dict get $result choices mixed_hl reasons]
} -result {{} {{mean leakage 0.991 times the fast one at ss}}}

test sizing-leakage-edge-inside "a mean leakage 0.989 times the fast one meets the mixed rule" -body {
    set result [sizing::choose_table [::sizing_test::case leakage_edge_inside]]
    list [dict get $result mixed] [dict get $result choices mixed_hl reasons]
} -result {mixed_hl {}}

foreach order {given reversed} {
    test sizing-ratio-pick-$order "the ratios decide among a mixed assignment's sizings, table $order" -body {
        set result [sizing::choose_table [::sizing_test::path ratio_pick $order]]
        list [dict get $result mixed] [::sizing_test::pick $result mixed_hl]
    } -result {mixed_hl {1 0.48 2 0.58}}
}

# NEAREST REFERENCE
proc ::sizing_test::row {total score} {
    dict create name slow sizing [list 1 $total 1 0] total $total score $score
}

foreach {name rows} {
    nearer-first {{340 0.9} {360 0.5}}
    nearer-last {{360 0.5} {340 0.9}}
} {
    test sizing-nearest-$name "the reference nearest the fast total wins, $name" -body {
        set found [sizing::nearest [lmap pair $rows {::sizing_test::row {*}$pair}] 320]
        list [dict get $found total] [dict get $found score]
    } -result {340 0.9}
}

foreach {name rows} {
    better-first {{300 0.4} {340 0.9}}
    better-last {{340 0.9} {300 0.4}}
} {
    test sizing-nearest-tie-$name "at equal distance the lower score wins, $name" -body {
        dict get [sizing::nearest [lmap pair $rows {::sizing_test::row {*}$pair}] 320] total
    } -result 300
}

test sizing-nearest-outside "a reference outside the band or within the total rule is never nearest" -body {
    sizing::nearest [list [::sizing_test::row 340 1.1] [::sizing_test::row 330 0.5]] 320
} -result {}

test sizing-total-edge "totals exactly 5% from the fast total count, one grid step further do not" -body {
    set result [sizing::choose_table [::sizing_test::case total_edge]]
    list [sizing::microns [dict get $result target]] [lmap width [dict get $result window] {sizing::microns $width}] \
        [dict get $result choices slow eligible] [::sizing_test::pick $result slow] \
        [sizing::describe [dict get $result choices slow nearest sizing]]
} -result {1.6 {1.52 1.68} 2 {2 0.36 2 0.48} {1 0.555 2 0.48}}

test sizing-total-none "an assignment with no sizing within 5% has no pick" -body {
    set result [sizing::choose_table [::sizing_test::case total_none]]
    list [::sizing_test::pick $result slow] [dict get $result choices slow reasons] [dict get $result mixed]
} -result {none {{no sizing within 5% of the fast total}} {}}

test sizing-within "the total rule in grid steps" -body {
    lmap total {303 304 336 337} {sizing::within $total 320}
} -result {0 1 1 0}

# BROKEN TABLES
test sizing-table-missing "a missing result table fails" -body {
    sizing::choose_table [::sizing_test::case absent]
} -returnCodes error -match glob -result {no result table *absent.txt}

set broken {
    garbled {garbled.txt line 4: 2 fields, not 10 *}
    short_line {short_line.txt line 4: 9 fields, not 10 *}
    missing_corner {missing_corner.txt: no ss line for slow 2 0.38 2 0.42}
    not_number {not_number.txt line 4: 'fast' is not a positive number}
    failed_measure {failed_measure.txt line 4: '-1' is not a positive number}
    duplicate {duplicate.txt line 4: a second tt line for fast 1 0.42 2 0.615}
    off_grid {off_grid.txt line 4: n finger width '0.3825' is not a width on the 0.005 um grid}
    below_floor {below_floor.txt line 4: nfet_01v8 finger width 0.355 is outside 0.36 to 0.555 um}
    four_columns {four_columns.txt line 4: n finger count '4' is not 1 to 3}
    unknown_assignment {unknown_assignment.txt line 4: unknown assignment 'mixed_ll'}
    unknown_corner {unknown_corner.txt line 4: unknown corner 'ff'}
    no_fast {no_fast.txt: no fast sizing}
    empty {empty.txt: no fast sizing}
}
foreach {name message} $broken {
    test sizing-table-$name "a result table with a fault ($name) fails" -body {
        sizing::choose_table [::sizing_test::case $name]
    } -returnCodes error -match glob -result $message
}

# LIMITS FROM THE SPECIFICATION
test sizing-limits-locked "the band and ratio limits are the locked rows' max" -body {
    list $::sizing::band_limit $::sizing::ratio_limit
} -result {{tt 0.1 ss 0.25} {delay_ratio 1.2 leakage_ratio 0.99}}

test sizing-limits-no-leakage-row "a limits file without the leakage ratio row fails" -body {
    sizing::load_limits [file join $::sizing_test::root tests cases sizing_limits no_leakage_ratio.toml]
} -returnCodes error -match glob -result {*has no \[\[spec\]\] row inv_1_mixed_leakage_ratio}

test sizing-limits-no-file "a missing limits file fails" -body {
    limits::max [file join $::sizing_test::root tests cases sizing_limits nokit.toml] imvt_f__inv_1_edge_band_tt
} -returnCodes error -match glob -result "no limits file *"

test sizing-limits-no-row "a limits file without the row fails" -body {
    limits::max [file join $::sizing_test::root signoff central.limits.toml] nokit_edge_band_tt
} -returnCodes error -match glob -result {*has no \[\[spec\]\] row nokit_edge_band_tt}

test sizing-limits-no-max "a row without max fails" -body {
    limits::max [file join $::sizing_test::root tests cases sizing_limits no_max.toml] imvt_f__inv_1_edge_band_tt
} -returnCodes error -match glob -result "*row imvt_f__inv_1_edge_band_tt has no max"

test sizing-limits-garbled-max "a row whose max is neither number nor string fails on its line" -body {
    limits::max [file join $::sizing_test::root tests cases sizing_limits garbled_max.toml] imvt_f__inv_1_edge_band_tt
} -returnCodes error -match glob -result "*garbled_max.toml line 6: max = ten is not a string, number, boolean or array of strings"

test sizing-limits-string-max "a row whose max is a string fails" -body {
    limits::max [file join $::sizing_test::root tests cases sizing_limits string_max.toml] imvt_f__inv_1_edge_band_tt
} -returnCodes error -match glob -result "*row imvt_f__inv_1_edge_band_tt has no max"

test sizing-corners-locked "the corners are the locked corner tables" -body {
    set ::sizing::corner_settings
} -result {tt {section tt supply 1.8 temperature 25} ss {section ss supply 1.6 temperature 100}}

test sizing-corners-none "a limits file without corners fails" -body {
    limits::corners [file join $::sizing_test::root tests cases sizing_limits no_corner.toml]
} -returnCodes error -match glob -result {*has no \[\[corner\]\]}

test sizing-corners-no-vdd "a corner without vdd fails" -body {
    limits::corners [file join $::sizing_test::root tests cases sizing_limits corner_without_vdd.toml]
} -returnCodes error -match glob -result {*a \[\[corner\]\] has no vdd}

# CHOSEN DEVICES
proc ::sizing_test::report {name} {
    return [file join $::sizing_test::root tests cases sizing_reports $name.md]
}

proc ::sizing_test::netlist {name cell} {
    set netlist [imvt::netlist::read [file join $::sizing_test::root tests cases netlist $name.spice] $cell]
    sizing::netlist_devices [dict get $netlist devices]
}

test sizing-chosen-read "the devices table of a report" -body {
    sizing::chosen_devices [::sizing_test::report clean]
} -result {imvt_case__inv_1 {{nfet_01v8_lvt 1 0.420 0.150} {pfet_01v8 2 0.615 0.150}} imvt_case__special_1 {{pfet_01v8_hvt 3 0.435 0.150} {special_nfet_01v8 1 0.380 0.150}}}

foreach {name cell netlist} {
    inv_clean imvt_case__inv_1 inv_clean
    inv_merged imvt_case__inv_1 inv_merged
    special_clean imvt_case__special_1 special_clean
} {
    test sizing-chosen-match-$name "the netlist $netlist holds the devices chosen for $cell" -body {
        expr {[::sizing_test::netlist $netlist $cell] eq [dict get [sizing::chosen_devices [::sizing_test::report clean]] $cell]}
    } -result 1
}

foreach {name cell} {
    inv_one_finger imvt_case__inv_1
    inv_three_fingers imvt_case__inv_1
    inv_finger_wide imvt_case__inv_1
    inv_length imvt_case__inv_1
    inv_model imvt_case__inv_1
    special_as_nfet imvt_case__special_1
} {
    test sizing-chosen-differ-$name "the netlist $name differs from the devices chosen for $cell" -body {
        expr {[::sizing_test::netlist $name $cell] eq [dict get [sizing::chosen_devices [::sizing_test::report clean]] $cell]}
    } -result 0
}

foreach {name message} {
    absent {no sizing report *absent.md}
    no_section {no_section.md has no section '## Chosen sizes'}
    no_table {no_table.md: no devices table under '## Chosen sizes'}
    short_row {short_row.md line 8: 4 columns, not 5}
    garbled_fingers {garbled_fingers.md line 8: 'two' is not a finger count}
    off_grid {off_grid.md line 8: '0.6175' is not a length on the 0.005 um grid}
    unknown_device {unknown_device.md line 7: 'nfet_01v8_hvt' is not a device of the template}
    duplicate {duplicate.md line 11: a second line for imvt_case__special_1 with pfet_01v8_hvt of W 0.435 and L 0.15}
    empty {empty.md: the devices table under '## Chosen sizes' is empty}
} {
    test sizing-chosen-$name "a sizing report with a fault ($name) fails" -body {
        sizing::chosen_devices [::sizing_test::report $name]
    } -returnCodes error -match glob -result $message
}

# SCHEMATICS AGAINST THE SWEEP
set reports [glob -nocomplain -directory [file join $::sizing_test::root reports] *_sizing.md]
test sizing-reports "the sweep has written a report" -body {
    expr {[llength $reports] > 0}
} -result 1

foreach report $reports {
    test sizing-report-[file rootname [file tail $report]] "[file tail $report] gives its chosen devices" -body {
        dict size [sizing::chosen_devices $report]
    } -match glob -result {[1-9]*}
    if {[catch {sizing::chosen_devices $report} chosen]} {
        continue
    }
    dict for {cell devices} $chosen {
        test sizing-schematic-$cell "the schematic of $cell holds the devices of [file tail $report]" -body {
            set path [file join $::sizing_test::root build netlist $cell.spice]
            sizing::netlist_devices [dict get [imvt::netlist::read $path $cell] devices]
        } -result $devices
    }
}

::tcltest::cleanupTests
