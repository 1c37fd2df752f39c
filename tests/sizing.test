package require tcltest
namespace import ::tcltest::*
configure {*}$argv

namespace eval ::sizing_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases sizing]
    variable scratch [file join $root build tests sizing]
}
uplevel #0 [list source [file join $::sizing_test::root benches sizing engine.tcl]]

# HELPERS
proc ::sizing_test::case {name {extension txt}} {
    variable cases
    return [file join $cases $name.$extension]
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

proc ::sizing_test::choose {name {order given} {cell inv_1}} {
    return [dict get [sizing::choose_table [path $name $order]] $cell]
}

# The pick of an assignment as {n_count n_width p_count p_width}, or none.
proc ::sizing_test::pick {result code} {
    set row [dict get $result choices $code row]
    if {$row eq ""} {
        return none
    }
    return [sizing::describe [dict get $row sizing]]
}

proc ::sizing_test::picks {name order codes} {
    set result [choose $name $order]
    return [lmap code $codes {pick $result $code}]
}

proc ::sizing_test::topology {cell {name {}}} {
    if {$name eq ""} {
        set name [sizing::flavour_cell $cell fast]
    }
    return [sizing::topology $cell [case $name spice]]
}

# GEOMETRY
test sizing-sites-two-columns "two gate columns per device fit in three sites" -body {
    list [sizing::sites inv_1 {1 84 1 84}] [sizing::sites inv_1 {2 84 2 123}] [sizing::sites inv_1 {1 84 2 96}]
} -result {3 3 3}

test sizing-sites-three-columns "a third gate column on either device takes four sites" -body {
    list [sizing::sites inv_1 {3 84 1 84}] [sizing::sites inv_1 {1 84 3 84}] [sizing::sites inv_1 {3 111 3 123}]
} -result {4 4 4}

test sizing-sites-nand3 "nand3_1 takes five sites at every width" -body {
    list [sizing::sites nand3_1 {1 84 1 84}] [sizing::sites nand3_1 {1 111 1 123}]
} -result {5 5}

test sizing-special-device "nfet_01v8 below 0.42 um is special_nfet_01v8" -body {
    list [sizing::devices H/H {1 72 3 87}] [sizing::devices H/H {1 83 3 87}] \
        [sizing::devices H/H {1 84 3 87}] [sizing::devices L/L {1 84 2 123}]
} -result {{special_nfet_01v8 pfet_01v8_hvt} {special_nfet_01v8 pfet_01v8_hvt} {nfet_01v8 pfet_01v8_hvt} {nfet_01v8_lvt pfet_01v8}}

test sizing-special-stack "a stack below 0.42 um holds special_nfet_01v8 at every position" -body {
    list [sizing::devices L/HHH {1 80 1 100}] [sizing::devices L/LLH {1 84 1 100}]
} -result {{{special_nfet_01v8 special_nfet_01v8 special_nfet_01v8} pfet_01v8} {{nfet_01v8_lvt nfet_01v8_lvt nfet_01v8} pfet_01v8}}

test sizing-finger-ranges "finger ranges of the row" -body {
    lmap type {nfet_01v8_lvt nfet_01v8 pfet_01v8 pfet_01v8_hvt} {
        lmap width [sizing::finger_range $type] {sizing::microns $width}
    }
} -result {{0.42 0.42} {0.36 0.555} {0.42 0.615} {0.42 0.48}}

test sizing-stack-range "a stack holding nfet_01v8_lvt is at 0.42 um" -body {
    lmap types {{nfet_01v8_lvt nfet_01v8 nfet_01v8} {nfet_01v8 nfet_01v8 nfet_01v8}} {
        lmap width [sizing::side_range $types] {sizing::microns $width}
    }
} -result {{0.42 0.42} {0.36 0.555}}

# TOPOLOGY AND ASSIGNMENTS
test sizing-topology-inv "the inverter's groups from its export" -body {
    dict get [::sizing_test::topology inv_1] sides
} -result {n {kind parallel inputs A count 1 bulk VNB types nfet_01v8_lvt width 0.420} p {kind parallel inputs A count 2 bulk VPB types pfet_01v8 width 0.615}}

test sizing-topology-nand3 "the nand3's stack from Y and its pfet per input" -body {
    set sides [dict get [::sizing_test::topology nand3_1] sides]
    list [dict get $sides n kind] [dict get $sides n inputs] [dict get $sides n count] \
        [dict get $sides p kind] [dict get $sides p inputs] [dict get $sides p count]
} -result {stack {A B C} 1 parallel {A B C} 1}

test sizing-topology-unequal "pfets in parallel with unequal fingers per input fail" -body {
    sizing::topology nand3_1 [::sizing_test::case nand3_unequal spice]
} -returnCodes error -result {imvt_f__nand3_1: pfets in parallel with unequal fingers per input (A 1 B 2 C 1)}

test sizing-topology-series "a pull-up of parallel and series pfets fails" -body {
    sizing::topology nand3_1 [::sizing_test::case nand3_series_pull_up spice]
} -returnCodes error -result {imvt_f__nand3_1: pfet chains of lengths {1 2} are neither all in parallel nor one stack}

test sizing-topology-missing "a missing export fails" -body {
    sizing::topology nand3_1 [::sizing_test::case absent spice]
} -returnCodes error -match glob -result {no netlist *absent.spice for imvt_f__nand3_1}

test sizing-assignments-inv "fast, slow and the two mixed inverters" -body {
    sizing::assignments [::sizing_test::topology inv_1]
} -result {L/L H/H L/H H/L}

test sizing-assignments-nand3 "fast, slow and six mixed nand3s, parallel pfets of one type, fast positions at Y" -body {
    sizing::assignments [::sizing_test::topology nand3_1]
} -result {L/LLL H/HHH L/LLH L/LHH L/HHH H/LLL H/LLH H/LHH}

test sizing-held "the assignment and sizing that an export holds" -body {
    list [sizing::held [::sizing_test::topology nand3_1]] \
        [sizing::held [sizing::topology nand3_1 [::sizing_test::case imvt_m__nand3_1 spice] mixed]]
} -result {{L/LLL {1 84 1 100}} {L/LLH {1 84 1 110}}}

test sizing-subckt-nand3 "a candidate's subcircuit follows the stack from Y, one type per position" -body {
    set lines [sizing::subckt [::sizing_test::topology nand3_1] L/LLH {1 84 1 110} s1]
    lmap line $lines {lrange [split $line] 0 5}
} -result {{.subckt s1 A B C VGND} {Xn_1 Y A n_1 VNB sky130_fd_pr__nfet_01v8_lvt} {Xn_2 n_1 B n_2 VNB sky130_fd_pr__nfet_01v8_lvt} {Xn_3 n_2 C VGND VNB sky130_fd_pr__nfet_01v8} {Xp_A Y A VPWR VPB sky130_fd_pr__pfet_01v8} {Xp_B Y B VPWR VPB sky130_fd_pr__pfet_01v8} {Xp_C Y C VPWR VPB sky130_fd_pr__pfet_01v8} .ends}

test sizing-subckt-diffusion "each finger carries the kit's xschem diffusion estimates and its count as m" -body {
    lrange [split [lindex [sizing::subckt [::sizing_test::topology inv_1] L/L {1 84 2 123} s1] 2]] 6 end
} -result {w=0.615 l=0.150 nf=1 ad=0.17835 as=0.17835 pd=1.81 ps=1.81 nrd=0.471545 nrs=0.471545 m=2}

test sizing-states-nand3 "one arc state per input, from the characteriser's function table" -body {
    sizing::states nand3_1
} -result {{A fall {B 1 C 1}} {B fall {A 1 C 1}} {C fall {A 1 B 1}}}

# CHOICE IN BOTH ORDERS
foreach order {given reversed} {
    test sizing-band-$order "the lower band-to-limit ratio wins, table $order" -body {
        ::sizing_test::picks band $order H/H
    } -result {{2 0.38 2 0.42}}

    test sizing-sites-$order "a three-site sizing inside the band wins over a better four-site one, table $order" -body {
        ::sizing_test::picks sites $order H/H
    } -result {{2 0.38 2 0.42}}

    test sizing-sites-outside-$order "four sites when no three-site sizing meets the band, table $order" -body {
        ::sizing_test::picks sites_outside $order H/H
    } -result {{1 0.36 3 0.42}}

    test sizing-sites-none-$order "with no sizing inside the band the centred one is kept and missed, table $order" -body {
        set result [::sizing_test::choose sites_none $order]
        list [::sizing_test::pick $result H/H] [dict get $result choices H/H reasons]
    } -result {{1 0.36 3 0.42} {{band +12.0% at tt}}}

    test sizing-fast-sites-$order "the fast flavour keeps three sites and sets the capacitance, table $order" -body {
        set result [::sizing_test::choose fast_sites $order]
        list [::sizing_test::pick $result L/L] [dict get $result target]
    } -result {{1 0.42 2 0.615} {tt {A 1.98e-15} ss {A 1.98e-15}}}

    test sizing-leakage-$order "the mixed assignment that leaks less wins, table $order" -body {
        dict get [::sizing_test::choose leakage $order] mixed
    } -result H/L

    test sizing-leakage-swapped-$order "the other mixed assignment wins when it leaks less, table $order" -body {
        dict get [::sizing_test::choose leakage_swapped $order] mixed
    } -result L/H

    test sizing-ratio-$order "a slow worst arc loses despite less leakage, table $order" -body {
        set result [::sizing_test::choose ratio $order]
        list [dict get $result mixed] [dict get $result choices H/L reasons]
    } -result {L/H {{worst arc 1.259 times the fast one at ss}}}

    test sizing-ratio-swapped-$order "the ratio rule applies to either mixed assignment, table $order" -body {
        set result [::sizing_test::choose ratio_swapped $order]
        list [dict get $result mixed] [dict get $result choices L/H reasons]
    } -result {H/L {{worst arc 1.250 times the fast one at tt}}}

    test sizing-ratio-pick-$order "the ratios decide among a mixed assignment's sizings, table $order" -body {
        set result [::sizing_test::choose ratio_pick $order]
        list [dict get $result mixed] [::sizing_test::pick $result L/H]
    } -result {L/H {1 0.48 2 0.58}}

    test sizing-nand3-mixed-$order "the nand3 mixed assignment of least leakage among those meeting every rule, table $order" -body {
        set result [::sizing_test::choose nand3_mixed $order nand3_1]
        list [dict get $result mixed] [lmap code {L/HHH H/LLL H/LLH H/LHH} {dict get $result choices $code reasons}]
    } -result {L/LHH {{{worst arc 1.250 times the fast one at tt}} {{band +38.6% at tt} {worst arc 1.650 times the fast one at tt} {worst arc 1.274 times the fast one at ss}} {{no candidate within 5% of the fast pin capacitance}} {{worst arc 1.210 times the fast one at ss}}}}

    test sizing-nand3-mixed-swapped-$order "the other nand3 mixed assignment wins when it leaks less, table $order" -body {
        dict get [::sizing_test::choose nand3_mixed_swapped $order nand3_1] mixed
    } -result L/LLH

    test sizing-nand3-worst-$order "the worst arc is the slowest edge of any arc, table $order" -body {
        set result [::sizing_test::choose nand3_mixed $order nand3_1]
        set fast [dict get $result choices L/LLL row]
        list [format %.1f [expr {[dict get $fast tt worst] * 1e12}]] [format %.1f [expr {[dict get $fast ss worst] * 1e12}]] \
            [format %+.1f [expr {[dict get $fast tt band] * 100}]] [format %+.1f [expr {[dict get $fast ss band] * 100}]]
    } -result {190.0 290.0 +7.9 -17.9}
}

# LIMITS
test sizing-band-edge-past "a band of 10.01% at tt and -25.01% at ss is outside" -body {
    set result [::sizing_test::choose band_edge_past]
    list [::sizing_test::pick $result H/H] [::sizing_test::pick $result L/H]
} -result {{1 0.36 3 0.42} {1 0.47 3 0.42}}

test sizing-band-edge-inside "a band of 9.99% at tt and -24.99% at ss is inside" -body {
    set result [::sizing_test::choose band_edge_inside]
    list [::sizing_test::pick $result H/H] [::sizing_test::pick $result L/H]
} -result {{2 0.38 2 0.42} {1 0.47 2 0.59}}

test sizing-ratio-edge-past "a worst arc 1.201 times the fast one fails the mixed rule" -body {
    set result [::sizing_test::choose ratio_edge_past]
    list [dict get $result mixed] [dict get $result choices H/L reasons]
} -result {L/H {{worst arc 1.201 times the fast one at ss}}}

test sizing-ratio-edge-inside "a worst arc 1.199 times the fast one meets the mixed rule" -body {
    set result [::sizing_test::choose ratio_edge_inside]
    list [dict get $result mixed] [dict get $result choices H/L reasons]
} -result {H/L {}}

test sizing-ratio-fall-past "a worst fall 1.201 times the fast worst arc fails the mixed rule" -body {
    set result [::sizing_test::choose ratio_fall_past]
    list [dict get $result mixed] [dict get $result choices H/L reasons]
} -result {L/H {{worst arc 1.201 times the fast one at ss}}}

test sizing-ratio-fall-inside "a worst fall 1.199 times the fast worst arc meets the mixed rule" -body {
    set result [::sizing_test::choose ratio_fall_inside]
    list [dict get $result mixed] [dict get $result choices H/L reasons]
} -result {H/L {}}

test sizing-leakage-edge-past "a mean leakage 0.991 times the fast one at tt fails the mixed rule" -body {
    set result [::sizing_test::choose leakage_edge_past]
    list [dict get $result mixed] [dict get $result choices L/H reasons]
} -result {{} {{mean leakage 0.991 times the fast one at tt}}}

test sizing-leakage-edge-past-ss "a mean leakage 0.991 times the fast one at ss fails the mixed rule" -body {
    set result [::sizing_test::choose leakage_edge_past_ss]
    list [dict get $result mixed] [dict get $result choices L/H reasons]
} -result {{} {{mean leakage 0.991 times the fast one at ss}}}

test sizing-leakage-edge-inside "a mean leakage 0.989 times the fast one meets the mixed rule" -body {
    set result [::sizing_test::choose leakage_edge_inside]
    list [dict get $result mixed] [dict get $result choices L/H reasons]
} -result {L/H {}}

foreach {name reason} {
    delay {worst arc 1.201 times the fast one at ss}
    leakage {mean leakage 0.991 times the fast one at tt}
} {
    test sizing-nand3-$name-past "nand3_1 against its own $name ratio row, just past" -body {
        set result [::sizing_test::choose nand3_${name}_past given nand3_1]
        list [dict get $result mixed] [dict get $result choices L/LLH reasons]
    } -result [list {} [list $reason]]

    test sizing-nand3-$name-inside "nand3_1 against its own $name ratio row, just inside" -body {
        set result [::sizing_test::choose nand3_${name}_inside given nand3_1]
        list [dict get $result mixed] [dict get $result choices L/LLH reasons]
    } -result {L/LLH {}}
}

test sizing-nand3-band-past "an arc band of 10.01% at tt and another of -25.01% at ss are outside" -body {
    dict get [::sizing_test::choose nand3_band_past given nand3_1] choices L/LLH reasons
} -result {{band +10.0% at tt} {band -25.0% at ss}}

test sizing-nand3-band-inside "arc bands of 9.99% at tt and -24.99% at ss are inside" -body {
    set result [::sizing_test::choose nand3_band_inside given nand3_1]
    list [dict get $result mixed] [dict get $result choices L/LLH reasons]
} -result {L/LLH {}}

test sizing-capacitance-edge "capacitances exactly 5% from the fast pick's count, 0.01% further do not" -body {
    set result [::sizing_test::choose capacitance_edge]
    list [dict get $result choices H/H eligible] [::sizing_test::pick $result H/H] \
        [sizing::describe [dict get $result choices H/H nearest sizing]]
} -result {2 {2 0.36 2 0.48} {1 0.555 2 0.48}}

test sizing-capacitance-pin "one pin past the tolerance at one corner makes a candidate ineligible" -body {
    set result [::sizing_test::choose nand3_pin_past given nand3_1]
    list [dict get $result choices L/LLH eligible] [dict get $result choices L/LLH reasons] \
        [format %.2f [sizing::largest_deviation [dict get $result choices L/LLH closest] [dict get $result target]]]
} -result {0 {{no candidate within 5% of the fast pin capacitance}} 5.01}

test sizing-capacitance-none "an assignment with no candidate within 5% has no pick" -body {
    set result [::sizing_test::choose capacitance_none]
    list [::sizing_test::pick $result H/H] [dict get $result choices H/H reasons] [dict get $result mixed]
} -result {none {{no candidate within 5% of the fast pin capacitance}} {}}

# NEAREST AND CLOSEST
proc ::sizing_test::row {capacitance score {leakage 1e-12}} {
    dict create cell inv_1 name H/H sizing [list 1 $capacitance 1 0] score $score \
        tt [dict create caps [dict create A [expr {$capacitance * 1e-17}]] leakage $leakage] \
        ss [dict create caps [dict create A [expr {$capacitance * 1e-17}]] leakage $leakage]
}
set ::sizing_test::target [dict create tt {A 2e-15} ss {A 2e-15}]

foreach {name rows} {
    nearer-first {{212 0.9} {220 0.5}}
    nearer-last {{220 0.5} {212 0.9}}
} {
    test sizing-nearest-$name "the candidate inside the band nearest the target wins, $name" -body {
        set found [sizing::nearest [lmap pair $rows {::sizing_test::row {*}$pair}] $::sizing_test::target]
        list [lindex [dict get $found sizing] 1] [dict get $found score]
    } -result {212 0.9}
}

foreach {name rows} {
    better-first {{188 0.4} {212 0.9}}
    better-last {{212 0.9} {188 0.4}}
} {
    test sizing-nearest-tie-$name "at equal distance the lower score wins, $name" -body {
        lindex [dict get [sizing::nearest [lmap pair $rows {::sizing_test::row {*}$pair}] $::sizing_test::target] sizing] 1
    } -result 188
}

test sizing-nearest-outside "a candidate outside the band or within the tolerance is never nearest" -body {
    sizing::nearest [list [::sizing_test::row 212 1.1] [::sizing_test::row 205 0.5]] $::sizing_test::target
} -result {}

foreach {name rows} {
    closer-first {{180 0.5} {215 2.0}}
    closer-last {{215 2.0} {180 0.5}}
} {
    test sizing-closest-$name "the candidate nearest the target capacitance, whatever its band, $name" -body {
        lindex [dict get [sizing::closest [lmap pair $rows {::sizing_test::row {*}$pair}] $::sizing_test::target] sizing] 1
    } -result 215
}

test sizing-within "the capacitance rule in percent, both signs" -body {
    lmap capacitance {189.9 190 210 210.1} {sizing::within [::sizing_test::row $capacitance 0.5] $::sizing_test::target}
} -result {0 1 1 0}

# BISECTION
foreach {name points} {
    given {{1.0 0.5} {1.5 0.2} {2.0 -0.1} {3.0 -0.4}}
    reversed {{3.0 -0.4} {2.0 -0.1} {1.5 0.2} {1.0 0.5}}
} {
    test sizing-bracket-right-$name "a zero in the right half narrows the bracket to it, points $name" -body {
        sizing::bracket $points 1.0 3.0
    } -result {1.5 2.0}
}

test sizing-bracket-left "a zero in the left half narrows the bracket to it" -body {
    sizing::bracket {{1.0 0.5} {1.2 -0.1} {2.0 -0.3} {3.0 -0.4}} 1.0 3.0
} -result {1.0 1.2}

test sizing-bracket-above "with every measured point asking for more pull-up the bracket runs to the top" -body {
    sizing::bracket {{1.0 0.5} {2.0 0.1}} 1.0 3.0
} -result {2.0 3.0}

test sizing-bracket-below "with every measured point asking for less pull-up the bracket runs from the bottom" -body {
    sizing::bracket {{2.0 -0.1} {3.0 -0.5}} 1.0 3.0
} -result {1.0 2.0}

test sizing-bracket-noisy "a positive point above the first negative one does not widen the bracket" -body {
    sizing::bracket {{1.0 0.5} {1.5 -0.1} {2.0 0.05} {3.0 -0.4}} 1.0 3.0
} -result {1.0 1.5}

test sizing-root "the zero by interpolation in log ratio" -body {
    format %.4f [sizing::root {{1.0 0.5} {4.0 -0.5}} 1.0 4.0]
} -result 2.0000

test sizing-root-edge "a bracket without a sign change ends at its open end" -body {
    list [sizing::root {{2.0 0.3}} 2.0 3.0] [sizing::root {{2.0 -0.3}} 1.0 2.0]
} -result {3.0 1.0}

proc ::sizing_test::members {count} {
    set members {}
    for {set index 0} {$index < $count} {incr index} {
        lappend members [list [expr {1.0 + 0.1 * $index}] [list 1 84 1 [expr {84 + $index}]] 0.0]
    }
    return $members
}

test sizing-next-first "the first round spreads its count over the family, ends included" -body {
    lmap sizing [sizing::next_candidates [::sizing_test::members 21] {} 1 0] {lindex $sizing 3}
} -result {84 88 95 104}

test sizing-next-later "a later round takes the members nearest the zero inside the bracket, at most its count" -body {
    set measured [list [list 1.0 0.6 {1 84 1 84}] [list 1.5 0.1 {1 84 1 89}] [list 2.0 -0.4 {1 84 1 94}]]
    lmap sizing [sizing::next_candidates [::sizing_test::members 21] $measured 0 0] {lindex $sizing 3}
} -result {90 91 92 93}

test sizing-next-converged "a bracket with no unmeasured member left gives no candidate" -body {
    set measured [list [list 1.0 0.6 {1 84 1 84}] [list 1.1 -0.1 {1 84 1 85}]]
    sizing::next_candidates [::sizing_test::members 21] $measured 0 0
} -result {}

test sizing-next-top "a family whose top still asks for more pull-up measures its top" -body {
    set measured [list [list 1.0 0.6 {1 84 1 84}] [list 1.5 0.3 {1 84 1 89}]]
    lindex [sizing::next_candidates [::sizing_test::members 21] $measured 0 0] 0
} -result {1 84 1 104}

# CAPACITANCE MODEL
proc ::sizing_test::model_rows {points} {
    lmap point $points {
        lassign $point sizing a b
        set row [dict create sizing $sizing]
        set widths [dict get [sizing::pin_widths [::sizing_test::topology inv_1] $sizing] A]
        foreach corner {tt ss} {
            dict set row $corner caps A [expr {$a * [dict get $widths n] + $b * [dict get $widths p]}]
        }
        set row
    }
}

test sizing-fit-model "two candidates of unequal ratio fit both coefficients" -body {
    set rows [::sizing_test::model_rows {{{1 84 2 100} 1.2e-15 0.9e-15} {{1 100 2 84} 1.2e-15 0.9e-15}}]
    lmap value [dict get [sizing::fit_model [::sizing_test::topology inv_1] $rows {}] tt A] {format %.3g $value}
} -result {1.2e-15 9e-16}

test sizing-fit-model-prior "one candidate scales the prior" -body {
    set rows [::sizing_test::model_rows {{{1 84 2 100} 1.1e-15 1.1e-15}}]
    set prior [dict create tt {A {1e-15 1e-15}} ss {A {1e-15 1e-15}}]
    lmap value [dict get [sizing::fit_model [::sizing_test::topology inv_1] $rows $prior] tt A] {format %.3g $value}
} -result {1.1e-15 1.1e-15}

test sizing-extrapolate "leakage extrapolated to no shunt" -body {
    format %.4g [sizing::extrapolate {2.5e-12 3e-12}]
} -result 2e-12

# LOGS
proc ::sizing_test::log {name} {
    set candidates [list [list [::sizing_test::topology inv_1] L/L {1 84 2 123}] \
        [list [::sizing_test::topology inv_1] H/H {1 84 3 87}]]
    set path [file join $::sizing_test::root tests cases sizing_logs $name.txt]
    sizing::parse_log [limits::read_text $path "no log $path"] $candidates tt [file tail $path]
}

test sizing-log-clean "a clean log gives delays, capacitance and leakage at no shunt" -body {
    set figures [::sizing_test::log clean]
    lmap key {A.rise A.fall A.cap leakage} {format %.4g [dict get $figures 1 $key]}
} -result {9.8e-11 9e-11 1.972e-15 9.1e-11}

foreach {name message} {
    missing_candidate {missing_candidate.txt, candidate 2 (inv_1 H/H 1x0.42/3x0.435): no arc record for state 0}
    missing_leakage {missing_leakage.txt, candidate 1 (inv_1 L/L 1x0.42/2x0.615): no leakage for vector 1 with shunt 5e13}
    not_number {not_number.txt, candidate 1 state 0: delay1 is 'abc', not a number (a failed measure)}
    nan {nan.txt, candidate 1 state 0: delay2 is 'nan', not a number (a failed measure)}
    unparsed {unparsed.txt, arc: unparsed field 'delay1' in *}
    no_candidate {no_candidate.txt: 'arc candidate=7 *' names no candidate}
    twice {twice.txt: candidate 1 state 0 printed twice}
    unsettled {unsettled.txt, candidate 1 (inv_1 L/L 1x0.42/2x0.615): the output is at 0.5 V, not settled at 0.0 V, after the fall edge of A}
    other_shunt {other_shunt.txt: 'leakage candidate=1 vector=0 shunt=2e+14 current=1e-12' names no shunt of {1e14 5e13}}
    empty {empty.txt, candidate 1 (inv_1 L/L 1x0.42/2x0.615): no arc record for state 0}
} {
    test sizing-log-$name "a log with a fault ($name) fails" -body {
        ::sizing_test::log $name
    } -returnCodes error -match glob -result $message
}

test sizing-run-missing-log "a run that left no log fails" -body {
    set channel [open |[list [info nameofexecutable]] w]
    sizing::finish_run [list $channel [file join $::sizing_test::scratch absent.log] \
        [file join $::sizing_test::scratch absent.err]] "round 9 at tt"
} -returnCodes error -match glob -result {round 9 at tt: ngspice left no log *absent.log}

test sizing-run-error-line "an error line in ngspice's output fails" -body {
    sizing::check_output "Circuit: x\nError: &d1_1_0: no such variable.\n" round.log "round 9 at tt"
} -returnCodes error -result {round 9 at tt: ngspice reported 'Error: &d1_1_0: no such variable.', see round.log}

test sizing-run-transient-op "an op that fell back on a transient fails" -body {
    sizing::check_output "Warning: source stepping failed\nNote: Transient op started\n" round.err "round 9 at ss"
} -returnCodes error -result {round 9 at ss: ngspice reported 'Warning: source stepping failed', see round.err}

test sizing-run-gmin-stepping "gmin stepping that completes is no failure" -body {
    sizing::check_output "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" round.err "round 9 at ss"
} -result {}

# BROKEN TABLES
test sizing-table-missing "a missing result table fails" -body {
    sizing::choose_table [::sizing_test::case absent]
} -returnCodes error -match glob -result {no result table *absent.txt}

set broken {
    garbled {garbled.txt line 4: 2 fields, fewer than 8}
    short_line {short_line.txt line 4: 7 fields, fewer than 8}
    missing_figure {missing_figure.txt line 4: no leakage}
    unknown_figure {unknown_figure.txt line 4: unknown figure 'B.cap'}
    unparsed_field {unparsed_field.txt line 4: unparsed field 'A.fall'}
    missing_corner {missing_corner.txt: no ss line for inv_1 H/H 2x0.38/2x0.42}
    not_number {not_number.txt line 4: A.fall 'fast' is not a positive number}
    nan {nan.txt line 4: A.fall 'nan' is not a positive number}
    failed_measure {failed_measure.txt line 4: A.rise '-1' is not a positive number}
    duplicate {duplicate.txt line 4: a second tt line for inv_1 L/L 1x0.42/2x0.615}
    off_grid {off_grid.txt line 6: n finger width '0.3825' is not a width on the 0.005 um grid}
    below_floor {below_floor.txt line 6: nfet_01v8 finger width 0.355 is outside 0.36 to 0.555 um}
    four_columns {four_columns.txt line 6: n count '4' is not 1 to 3}
    unknown_assignment {unknown_assignment.txt line 4: unknown assignment 'mixed_ll'}
    unknown_cell {unknown_cell.txt line 4: no cell description for 'nor2_1' (benches/sizing/cells.tcl)}
    unknown_corner {unknown_corner.txt line 6: unknown corner 'ff'}
    nand3_count {nand3_count.txt line 2: n count '2' is not 1 to 1}
    nand3_lvt_width {nand3_lvt_width.txt line 4: nfet_01v8, nfet_01v8_lvt finger width 0.45 is outside 0.42 to 0.42 um}
    no_fast {no_fast.txt: no fast sizing of inv_1}
    empty {empty.txt: no candidate}
}
foreach {name message} $broken {
    test sizing-table-$name "a result table with a fault ($name) fails" -body {
        sizing::choose_table [::sizing_test::case $name]
    } -returnCodes error -match glob -result $message
}

# LIMITS FROM THE SPECIFICATION
test sizing-limits-locked "the band and ratio limits are each cell's locked rows' max" -body {
    lmap cell {inv_1 nand3_1} {
        list [sizing::limit $cell band fast tt] [sizing::limit $cell band mixed ss] [sizing::limit $cell band slow tt] \
            [sizing::limit $cell delay_ratio] [sizing::limit $cell leakage_ratio]
    }
} -result {{0.1 0.25 0.1 1.2 0.99} {0.1 0.25 0.1 1.2 0.99}}

test sizing-limits-no-leakage-row "a limits file without the leakage ratio row fails" -body {
    sizing::load_limits [file join $::sizing_test::root tests cases sizing_limits no_leakage_ratio.toml] inv_1
} -returnCodes error -match glob -result {*has no \[\[spec\]\] row inv_1_mixed_leakage_ratio}

test sizing-limits-no-cell-row "a limits file without a flavour's band row fails" -body {
    sizing::load_limits [file join $::sizing_test::root tests cases sizing_limits no_leakage_ratio.toml] nand3_1
} -returnCodes error -match glob -result {*has no \[\[spec\]\] row nand3_1_mixed_delay_ratio}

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

# CHOSEN STACKS
proc ::sizing_test::stack {path cell} {
    set netlist [imvt::netlist::read $path $cell]
    set ports [dict get $netlist ports]
    dict get [imvt::netlist::stack $cell [dict get $netlist devices] n Y VGND $ports] types
}

test sizing-stacks-read "the stack table of a report" -body {
    sizing::chosen_stacks [::sizing_test::report stacks]
} -result {imvt_m__nand3_1 {nfet_01v8_lvt nfet_01v8_lvt nfet_01v8}}

test sizing-stacks-match "a stack in the chosen order matches" -body {
    expr {[::sizing_test::stack [::sizing_test::case imvt_m__nand3_1 spice] imvt_m__nand3_1]
        eq [dict get [sizing::chosen_stacks [::sizing_test::report stacks]] imvt_m__nand3_1]}
} -result 1

test sizing-stacks-differ "a stack of the same devices in another order differs, though its devices table matches" -body {
    set path [::sizing_test::case stack_swapped spice]
    list [expr {[::sizing_test::stack $path imvt_m__nand3_1]
            eq [dict get [sizing::chosen_stacks [::sizing_test::report stacks]] imvt_m__nand3_1]}] \
        [expr {[sizing::netlist_devices [dict get [imvt::netlist::read $path imvt_m__nand3_1] devices]]
            eq [sizing::netlist_devices [dict get [imvt::netlist::read [::sizing_test::case imvt_m__nand3_1 spice] imvt_m__nand3_1] devices]]}]
} -result {0 1}

foreach {name message} {
    stack_unknown {stack_unknown.md line 11: 'nfet_01v8_hvt' is not a device of the template}
    stack_short {stack_short.md line 11: 1 columns, not 2}
} {
    test sizing-stacks-$name "a stack table with a fault ($name) fails" -body {
        sizing::chosen_stacks [::sizing_test::report $name]
    } -returnCodes error -match glob -result $message
}

# SCHEMATICS AGAINST THE ENGINE
set reports [glob -nocomplain -directory [file join $::sizing_test::root reports] *_sizing.md]
test sizing-reports "the engine has written a report for every described cell" -body {
    lsort [lmap report $reports {string map {_sizing.md ""} [file tail $report]}]
} -result [lsort [dict keys $::sizing::cells]]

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
    if {[catch {sizing::chosen_stacks $report} stacks]} {
        test sizing-stacks-[file rootname [file tail $report]] "[file tail $report] gives its stacks" -body {
            error $stacks
        } -result {}
        continue
    }
    dict for {cell types} $stacks {
        test sizing-stack-$cell "the stack of $cell holds the order of [file tail $report]" -body {
            ::sizing_test::stack [file join $::sizing_test::root build netlist $cell.spice] $cell
        } -result $types
    }
}

::tcltest::cleanupTests
